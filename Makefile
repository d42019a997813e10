# Housekeeping bias
SHELL := /bin/bash
ROOT := $(abspath .)
BUILD := build
CONFIG := signoff/housekeeping_bias.toml
JOBS ?= $(shell nproc)

CORNER ?= tt
TEMP ?=
VDD ?=

.PHONY: all sch sizing sim layout lvs pex model testmode test cells-test clean

all: sch sizing

include sizing/sizing.mk
include xschem/xschem.mk
include rtl/rtl.mk
include benches/benches.mk
include tests/benches/benches-test.mk

layout lvs pex:
	@echo "make $@: the Magic layouts are not built yet (listed in signoff/pending)"; exit 1

model testmode:
	@echo "make $@: the real-number model and the test procedure writer are not built yet (listed in signoff/pending)"; exit 1

test: sch sizing-test rtl-test rtl-cosim-smoke cells-test bench-test

cells-test: sch
	tests/cells/run.sh

clean:
	rm -rf $(BUILD)
