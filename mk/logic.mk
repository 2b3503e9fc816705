# LOGIC
LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/redac_logic.sv rtl/redac_sequencer.sv rtl/redac_trim_register.sv rtl/redac_cal_control.sv \
	rtl/redac_cal_counter.sv rtl/redac_clock_gate.sv rtl/redac_reset_sync.sv rtl/redac_sync.sv
LOGIC_COSIM := rtl/redac_logic_cosim.sv

.PHONY: logic-vvp logic-lint

# d_cosim view
logic-vvp: $(LOGIC_BUILD)/redac_logic.vvp

# The wrapper goes first, so its timescale covers every module after it.
$(LOGIC_BUILD)/redac_logic.vvp: $(LOGIC_COSIM) $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(LOGIC_COSIM) $(LOGIC_RTL)

logic-lint:
	verilator --lint-only -Wall --top-module redac_logic $(LOGIC_RTL)
	verilator --lint-only -Wall --top-module redac_logic_cosim $(LOGIC_COSIM) $(LOGIC_RTL)
