RTL_BUILD    := $(BUILD)/rtl
RTL_SOURCES  := rtl/test_sequencer.sv
RTL_COSIM    := rtl/cosim/test_sequencer_cosim.sv
RTL_BENCH    := tests/rtl/sequencer_checker.sv tests/rtl/model_checker.sv tests/rtl/tb_sequencer.sv
RTL_MODEL    := model/housekeeping_bias_model.sv
RTL_SMOKE    := $(RTL_BUILD)/cosim_smoke
IVERILOG     := iverilog -g2012 -Wall
SMOKE_DVDD   := 1.8

RTL_TESTS := \
  tb_reset_strobe_low=$(RTL_BUILD)/tb_reset_strobe_low.vvp \
  tb_reset_strobe_high=$(RTL_BUILD)/tb_reset_strobe_high.vvp \
  tb_sequencer=$(RTL_BUILD)/tb_sequencer.vvp

.PHONY: rtl rtl-test rtl-bench rtl-cosim rtl-cosim-smoke rtl-flow rtl-netlist

# COMPILE
rtl: $(RTL_BUILD)/test_sequencer.vvp

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/test_sequencer.vvp: $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -s test_sequencer -o $@ $(RTL_SOURCES)

# BENCHES
$(RTL_BUILD)/tb_reset_strobe_low.vvp: $(RTL_SOURCES) tests/rtl/tb_reset.sv | $(RTL_BUILD)
	$(IVERILOG) -s tb_reset -Ptb_reset.STROBE_LEVEL=0 -o $@ $^

$(RTL_BUILD)/tb_reset_strobe_high.vvp: $(RTL_SOURCES) tests/rtl/tb_reset.sv | $(RTL_BUILD)
	$(IVERILOG) -s tb_reset -Ptb_reset.STROBE_LEVEL=1 -o $@ $^

$(RTL_BUILD)/tb_sequencer.vvp: $(RTL_SOURCES) $(RTL_MODEL) $(RTL_BENCH) | $(RTL_BUILD)
	$(IVERILOG) -s tb_sequencer -o $@ $^

rtl-test: $(foreach test,$(RTL_TESTS),$(lastword $(subst =, ,$(test))))
	tests/rtl/run_tests.sh $(RTL_BUILD) $(RTL_TESTS)

# The sign-off bench: the same runs, whose failure count is the figure.
rtl-bench: $(foreach test,$(RTL_TESTS),$(lastword $(subst =, ,$(test))))
	tests/rtl/run_tests.sh --figure $(RTL_BUILD) $(RTL_TESTS)

# CO-SIMULATION
rtl-cosim: $(RTL_BUILD)/test_sequencer_cosim.vvp

$(RTL_BUILD)/test_sequencer_cosim.vvp: $(RTL_COSIM) $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -s test_sequencer_cosim -o $@ $^

# The decks name their files through $ROOT and $PDK_ROOT, which are filled
# in here. The deck includes a filled-in copy of the subcircuit, whose vvp
# path is moved to this BUILD's image, so that the smoke test runs the
# sequencer it has just compiled.
rtl-cosim-smoke: $(RTL_BUILD)/test_sequencer_cosim.vvp
	@test -n "$$PDK_ROOT" || { echo "rtl-cosim-smoke: PDK_ROOT is not set"; exit 1; }
	python3 tests/rtl/test_check_cosim_smoke.py
	rm -rf $(RTL_SMOKE) && mkdir -p $(RTL_SMOKE)
	cp tests/rtl/.spiceinit $(RTL_SMOKE)/
	sed -e 's|$$ROOT/build/rtl/|$(abspath $(RTL_BUILD))/|' -e 's|$$ROOT|$(ROOT)|g' \
	    benches/include/sequencer.spice > $(RTL_SMOKE)/sequencer.spice
	grep -q '$(abspath $(RTL_BUILD))/test_sequencer_cosim.vvp' $(RTL_SMOKE)/sequencer.spice \
	  || { echo "rtl-cosim-smoke: benches/include/sequencer.spice names no build/rtl image"; exit 1; }
	sed -e 's|$$ROOT/benches/include/sequencer.spice|$(abspath $(RTL_SMOKE))/sequencer.spice|' \
	    -e 's|$$ROOT|$(ROOT)|g' -e "s|\$$PDK_ROOT|$$PDK_ROOT|g" \
	    tests/rtl/cosim_smoke.sp > $(RTL_SMOKE)/cosim_smoke.sp
	cd $(RTL_SMOKE) && ngspice -b cosim_smoke.sp > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }
	python3 tests/rtl/check_cosim_smoke.py $(RTL_SMOKE)/ngspice.log --dvdd $(SMOKE_DVDD)

# PLACE AND ROUTE
FLOW_BUILD := $(abspath $(BUILD)/flow)

rtl-flow:
	FLOW_WORK=$(FLOW_BUILD) flow/run.sh

# ROUTED NETLIST
# The routed sequencer as kit cells, for benches that need its transistors.
# Bus brackets, escapes and dollar signs of the CDL are not legal in ngspice
# names, so they become underscores.
RTL_ROUTED := $(RTL_BUILD)/test_sequencer_routed.spice
rtl-netlist: $(RTL_ROUTED)

$(RTL_ROUTED): $(RTL_SOURCES) flow/config.mk flow/constraint.sdc flow/run.sh | $(RTL_BUILD)
	FLOW_WORK=$(FLOW_BUILD) flow/run.sh
	sed -e 's/\\\[/_/g; s/\\\]/_/g; s/\[/_/g; s/\]/_/g; s/\$$/_/g' \
	  $(FLOW_BUILD)/results/sky130hd/test_sequencer/base/6_final.cdl > $@.tmp
	grep -q '^\.SUBCKT test_sequencer ' $@.tmp || { echo "rtl-netlist: no test_sequencer in the CDL"; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
