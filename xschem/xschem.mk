# SCHEMATIC NETLISTS
SCH_CELLS := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
SCH_NETLISTS := $(SCH_CELLS:%=$(BUILD)/sch/%.spice)
XSCHEM_RC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# The subcircuit line is written as a comment (**.subckt) unless top_is_subckt is set.
# Both forms are accepted here. xschem exits 0 when a symbol is missing, so its
# marker in the netlist is checked as well.
sch_check = grep -Eq "^(\*\*)?\.subckt $(1)( |\$$)" $(2) && grep -Eq '^(\*\*)?\.ends' $(2) && ! grep -q 'IS MISSING' $(2)

# Port order is set by a sim_pinnumber on every ipin/opin/iopin. xschem ignores
# the numbers unless every pin has one, and a CELL.sym beside the schematic
# overrides them with its own pin order.
pin_numbering_check = awk '/^C \{(devices\/)?(ipin|opin|iopin)\.sym\}/ { pin = 1; pins++ } \
  pin && /sim_pinnumber=/ { numbered++; pin = 0 } pin && /\}$$/ { pin = 0 } \
  END { exit !(numbered == 0 || numbered == pins) }' $(1)

sch: sch-generated $(SCH_NETLISTS)
	@test -n "$(SCH_CELLS)" || { echo "make sch: no schematics in xschem/"; exit 1; }
	@for cell in $(SCH_CELLS); do \
	  netlist=$(BUILD)/sch/$$cell.spice; \
	  test -s $$netlist || { echo "make sch: $$netlist is missing"; exit 1; }; \
	  $(call sch_check,$$cell,$$netlist) || { echo "make sch: $$netlist has no subcircuit $$cell or a missing symbol"; exit 1; }; \
	done
	@echo "make sch: $(words $(SCH_CELLS)) netlists in $(BUILD)/sch"

# GENERATED SCHEMATICS
# Every xschem/CELL.tcl types xschem/CELL.sch. The committed schematic must be
# exactly what its script writes, so an edit made in the editor fails here.
SCH_GENERATED := $(sort $(basename $(notdir $(wildcard xschem/*.tcl))))

.PHONY: sch-generated
sch-generated:
	@test -n "$(SCH_GENERATED)" || { echo "make sch-generated: no schematic scripts in xschem/"; exit 1; }
	@command -v tclsh > /dev/null || { echo "make sch-generated: tclsh not found"; exit 1; }
	@mkdir -p $(BUILD)/sch/generated
	@for cell in $(SCH_GENERATED); do \
	  generated=$(BUILD)/sch/generated/$$cell.sch; \
	  rm -f $$generated; \
	  tclsh xschem/$$cell.tcl $$generated || { echo "make sch-generated: xschem/$$cell.tcl failed"; exit 1; }; \
	  cmp -s xschem/$$cell.sch $$generated || { diff xschem/$$cell.sch $$generated | head -20; \
	    echo "make sch-generated: xschem/$$cell.sch is not what xschem/$$cell.tcl writes"; exit 1; }; \
	done
	@echo "make sch-generated: $(words $(SCH_GENERATED)) schematics match their scripts"

# Every run gets $HOME/.xschem before it starts, because parallel runs that
# each try to create it can exit 1 without writing a netlist.
$(BUILD)/sch/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschem.mk
	@test -n "$(PDK_ROOT)" && test -f $(XSCHEM_RC) || { echo "make sch: kit xschemrc not found under PDK_ROOT"; exit 1; }
	@test -n "$$HOME" || { echo "make sch: HOME is not set"; exit 1; }
	@mkdir -p $(@D) "$$HOME/.xschem"
	@$(call pin_numbering_check,$<) || { echo "make sch: $< numbers only some of its pins with sim_pinnumber"; exit 1; }
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' \
	  -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; rm -f $@; exit 1; }
	@$(call sch_check,$*,$@) || { cat $(@D)/$*.log; echo "make sch: no subcircuit $* in $@, or a missing symbol"; rm -f $@; exit 1; }
