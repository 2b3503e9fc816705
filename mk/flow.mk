# FLOW
# Stock OpenROAD flow on the logic, sky130hd slow and fast; output in build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py
