SIZING_OUT := $(BUILD)/sizing

.PHONY: sizing sizing-sweep sizing-test

sizing: sizing-sweep
	tclsh sizing/size.tcl -tables $(SIZING_OUT)/tables -out $(SIZING_OUT)

sizing-sweep:
	tclsh sizing/sweep.tcl -out $(SIZING_OUT) -jobs 2

sizing-test:
	tclsh tests/sizing/run.tcl

# Every gm/ID-sized device of the schematics against the table just made.
.PHONY: sizing-trace
sizing-trace: sizing
	tclsh sizing/trace.tcl $(SIZING_OUT)/devices.tsv xschem
