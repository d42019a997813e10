# SCHEMATIC NETLISTS
SCH_CELLS := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
SCH_NETLISTS := $(SCH_CELLS:%=$(BUILD)/sch/%.spice)
XSCHEM_RC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# The subcircuit line is written as a comment (**.subckt) unless top_is_subckt is set.
# Both forms are accepted here.
sch_check = grep -Eq "^(\*\*)?\.subckt $(1)( |\$$)" $(2) && grep -Eq '^(\*\*)?\.ends' $(2)

sch: $(SCH_NETLISTS)
	@test -n "$(SCH_CELLS)" || { echo "make sch: no schematics in xschem/"; exit 1; }
	@for cell in $(SCH_CELLS); do \
	  netlist=$(BUILD)/sch/$$cell.spice; \
	  test -s $$netlist || { echo "make sch: $$netlist is missing"; exit 1; }; \
	  $(call sch_check,$$cell,$$netlist) || { echo "make sch: $$netlist has no subcircuit $$cell"; exit 1; }; \
	done
	@echo "make sch: $(words $(SCH_CELLS)) netlists in $(BUILD)/sch"

# Every run gets $HOME/.xschem before it starts, because parallel runs that
# each try to create it can exit 1 without writing a netlist.
$(BUILD)/sch/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschem.mk
	@test -n "$(PDK_ROOT)" && test -f $(XSCHEM_RC) || { echo "make sch: kit xschemrc not found under PDK_ROOT"; exit 1; }
	@test -n "$$HOME" || { echo "make sch: HOME is not set"; exit 1; }
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' \
	  -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; rm -f $@; exit 1; }
	@$(call sch_check,$*,$@) || { cat $(@D)/$*.log; echo "make sch: no subcircuit $* in $@"; rm -f $@; exit 1; }
