BUILD ?= build
TESTMODE_BUILD   := $(BUILD)/testmode
TESTMODE_TABLE   := testmode/extracted_results.csv
TESTMODE_MODEL   := $(BUILD)/model
TESTMODE_CORNERS := tt slow fast
TESTMODE_PARAMS  := $(foreach corner,$(TESTMODE_CORNERS),$(TESTMODE_MODEL)/$(corner)/model_params.svh)

.PHONY: testmode testmode-table testmode-test

# PROCEDURE AND SELF-CHECK
testmode: $(TESTMODE_PARAMS)
	tclsh testmode/write_procedure.tcl -table $(TESTMODE_TABLE) -out $(TESTMODE_BUILD)
	tests/testmode/check_model.sh $(TESTMODE_BUILD)/procedure.csv $(TESTMODE_BUILD)/model \
	  $(TESTMODE_MODEL) $(TESTMODE_CORNERS)

# The test is made in the recipe, so a prerequisite added here (such as
# model) runs first and its files then pass.
$(TESTMODE_PARAMS):
	@test -f $@ || { echo "make testmode: $@ is missing, run make model first"; exit 1; }

# RESULTS TABLE
testmode-table:
	@test -n "$(RUN)" || { echo "make testmode-table: name the sign-off run, e.g. RUN=build/signoff/housekeeping_bias"; exit 1; }
	tclsh testmode/collect_results.tcl -run $(RUN) -out $(TESTMODE_TABLE)

testmode-test:
	tclsh tests/testmode/run.tcl $(TESTMODE_BUILD)/test
