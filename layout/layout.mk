# DRAWN CELLS
# Each layout/CELL.tcl draws one cell in batch Magic. Every cell runs in
# build/layout, where the kit's generators name their subcells by a hash of
# their parameters, so two cells that place the same device share one file.
LAYOUT_CELLS ?= beta_ref startup cascode_bias sink_bank
LAYOUT_BUILD := $(BUILD)/layout
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout lvs pex layout-plot

layout:
	@command -v magic > /dev/null || { echo "make layout: magic is not on PATH"; exit 1; }
	@test -n "$(PDK_ROOT)" && test -f $(MAGIC_RC) || { echo "make layout: the kit's magicrc is not under PDK_ROOT"; exit 1; }
	@mkdir -p $(LAYOUT_BUILD)
	@for cell in $(LAYOUT_CELLS); do \
	  test -f layout/$$cell.tcl || { echo "make layout: layout/$$cell.tcl is missing"; exit 1; }; \
	  rm -f $(LAYOUT_BUILD)/$$cell.mag $(LAYOUT_BUILD)/$$cell.gds; \
	  (cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(ROOT)/layout/$$cell.tcl \
	    < /dev/null > $$cell.log 2>&1) || { cat $(LAYOUT_BUILD)/$$cell.log; echo "make layout: magic failed on $$cell"; exit 1; }; \
	  if grep -Eiq '^(error|.*: error)|can.t write|couldn.t|unknown (command|layer)|invalid' $(LAYOUT_BUILD)/$$cell.log; then \
	    grep -Ei 'error|can.t write|couldn.t|unknown|invalid' $(LAYOUT_BUILD)/$$cell.log | head -5; \
	    echo "make layout: magic reported errors on $$cell (see $(LAYOUT_BUILD)/$$cell.log)"; exit 1; fi; \
	  test -s $(LAYOUT_BUILD)/$$cell.mag && test -s $(LAYOUT_BUILD)/$$cell.gds || \
	    { echo "make layout: $$cell.mag or $$cell.gds was not written"; exit 1; }; \
	  echo "make layout: $(LAYOUT_BUILD)/$$cell.mag"; \
	done

# DRC AND LVS
# Both are signoff's own checks, run on each drawn cell's configuration.
lvs: sch
	@status=0; for cell in $(LAYOUT_CELLS); do \
	  test -s $(LAYOUT_BUILD)/$$cell.mag || { echo "make lvs: run make layout first ($$cell.mag is missing)"; exit 1; }; \
	  signoff run signoff/$$cell.toml --only drc,lvs -j $(JOBS) || status=1; \
	done; exit $$status

# EXTRACTION
# signoff extracts each cell after its match and writes build/extracted/CELL.spice,
# then the wake-up bench runs once at tt on the extracted cells.
pex: sch rtl-cosim rtl-netlist
	@for cell in $(LAYOUT_CELLS); do \
	  test -s $(LAYOUT_BUILD)/$$cell.mag || { echo "make pex: run make layout first ($$cell.mag is missing)"; exit 1; }; \
	done
	signoff extract $(CONFIG) $(LAYOUT_CELLS)
	signoff sim $(CONFIG) wake --corner tt --samples 0 -j $(JOBS) --out $(BUILD)/pex

# LAYOUT PLOT
# doc/layout.png is made here from the four GDS files and committed.
PYTHON_EXE ?= python3

layout-plot:
	@for cell in $(LAYOUT_CELLS); do test -s $(LAYOUT_BUILD)/$$cell.gds || { echo "make layout-plot: run make layout first"; exit 1; }; done
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_BUILD) doc/layout.png
