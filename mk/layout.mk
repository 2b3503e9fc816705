# LAYOUT
# The core drawn in Magic by layout/redac_core.tcl; nothing built here is committed but the plot.
LAYOUT_BUILD := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot layout-report

layout: $(LAYOUT_BUILD)/redac_core.gds

$(LAYOUT_BUILD)/redac_core.gds: $(wildcard layout/*.tcl)
	rm -rf $(LAYOUT_BUILD) && mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/redac_core.tcl </dev/null >magic.log 2>&1 \
	  || { tail -30 $(LAYOUT_BUILD)/magic.log; exit 1; }
	@grep -q "^core written" $(LAYOUT_BUILD)/magic.log || { tail -30 $(LAYOUT_BUILD)/magic.log; exit 1; }
	@grep "^core " $(LAYOUT_BUILD)/magic.log

# doc/layout_core.png, the core's plot
layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/layout_plot.py $(LAYOUT_BUILD)/redac_core.gds doc/layout_core.png

# doc/layout.md: node capacitance, trim code and mid-code step, schematic against the extracted core,
# from signoff sim of the core and function benches at every corner (about 15 minutes on 8 cores)
LAYOUT_REPORT := build/layout-report
layout-report: all layout
	$(SIGNOFF) run signoff/redac_core.toml --only drc,lvs,pex
	$(SIGNOFF) sim signoff/redac_core.toml core --corner tt,ss_cold,ff_hot --schematic --out $(LAYOUT_REPORT)/schematic/core
	$(SIGNOFF) sim signoff/redac_core.toml core --corner tt,ss_cold,ff_hot --out $(LAYOUT_REPORT)/extracted/core
	$(SIGNOFF) sim signoff/redac.toml function --corner tt,ss_cold,ff_hot --schematic -j 3 --out $(LAYOUT_REPORT)/schematic/function
	$(SIGNOFF) sim signoff/redac.toml function --corner tt,ss_cold,ff_hot -j 3 --out $(LAYOUT_REPORT)/extracted/function
	$(PYTHON) scripts/layout_report.py $(LAYOUT_REPORT)/schematic $(LAYOUT_REPORT)/extracted \
	  build/signoff/redac_core/report.json doc/layout.md
