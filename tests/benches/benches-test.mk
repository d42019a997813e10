# BENCH MEASUREMENT TESTS
# The test pin deck needs the co-simulated sequencer. Every other deck runs on
# stand-ins from tests/cases, so the routed netlist is not needed.
.PHONY: bench-test

bench-test: rtl-cosim
	@tests/benches/run.sh
