# FABRICATED FLOW RUN
# Copies the report folders named in BENCH_FLOW_FIXTURES, in order, into the
# work folder in place of a place-and-route run.
cdl := results/sky130hd/test_sequencer/base/6_final.cdl

.PHONY: all
all:
	test -n "$(BENCH_FLOW_FIXTURES)"
	for fixture in $(BENCH_FLOW_FIXTURES); do cp -R "$$fixture/." . || exit 1; done

$(cdl): all
	mkdir -p $(dir $@)
	touch $@
