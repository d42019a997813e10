# Housekeeping bias
SHELL := /bin/bash
ROOT := $(abspath .)
BUILD := build
CONFIG := signoff/housekeeping_bias.toml
JOBS ?= $(shell nproc)

CORNER ?= tt
TEMP ?=
VDD ?=

.PHONY: all sch sizing sim test cells-test plots clean

all: sch sizing

include sizing/sizing.mk
include xschem/xschem.mk
include rtl/rtl.mk
include benches/benches.mk
include tests/benches/benches-test.mk
include layout/layout.mk
include model/model.mk
include testmode/testmode.mk

# The self-check of the test procedure plays it on the model at each corner.
$(TESTMODE_PARAMS): model

test: sch sizing-test rtl-test rtl-cosim-smoke cells-test bench-test testmode-test

cells-test: sch
	tests/cells/run.sh

# DATASHEET PLOTS
# doc/wake.png, doc/headroom.png and doc/ptat.png are made here and
# committed; gnuplot is needed only for this target. The wake plot also draws
# the model's wake-up at slow, from make model. The PTAT runs take the
# benches-only configuration of make sim, as the main one holds its typical
# row at tt alone.
plots: sch layout model
	@command -v gnuplot > /dev/null || { echo "make plots: gnuplot is not installed"; exit 1; }
	mkdir -p $(BUILD)/plots
	signoff sim $(CONFIG) plot_wake --corner slow --out $(BUILD)/plots/run_wake
	signoff sim $(CONFIG) plot_headroom --corner slow --out $(BUILD)/plots/run_headroom
	signoff sim $(SIM_CONFIG) ptat --corner tt,slow,fast --samples 0 -j 3 --out $(BUILD)/plots/run_ptat
	for corner in tt slow fast; do \
	  cp $(BUILD)/plots/run_ptat/spec/ptat/$$corner/ptat_temperature.dat $(BUILD)/plots/ptat_$$corner.dat || exit 1; \
	done
	gnuplot plots/plot.gp

clean:
	rm -rf $(BUILD)
