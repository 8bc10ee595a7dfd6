PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rudder_slope.toml
BLOCKS := benches/blocks/blocks.toml
PATTERNS := build/patterns/.stamp
DEPS := build/.deps

# matplotlib and pip must not depend on a writable HOME
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib
PIP := $(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check

.PHONY: all main burst build deps patterns check signoff matching clean

all: main

include mk/rtl.mk

deps: $(DEPS)

$(DEPS):
	mkdir -p build
	$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PIP) numpy pytest matplotlib
	command -v iverilog > /dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	@for tool in ngspice $(SIGNOFF); do \
	    command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	touch $@

build: $(DEPS) build/rs_sequencer.vvp $(PATTERNS)

patterns: $(PATTERNS)

$(PATTERNS): $(DEPS) model/*.py rtl/rs_sequencer.sv
	$(PYTHON) -m model.patterns build/patterns
	touch $@

# slope linearity of the current path at tt in both ranges, with a plot of the outputs
main: build
	$(SIGNOFF) sim $(CONFIG) inl --corner tt --samples 0 --out build/main_inl
	$(PYTHON) -m model.plot build/main_inl/spec/inl/tt_fast_1 build/inl_tt.png \
	    --title "slope linearity, tt, fast range (schematic)"

# whole DAC at tt in the fast range: wake and burst, its figures and a plot of the outputs
burst: build
	$(SIGNOFF) sim $(CONFIG) burst --corner tt --at fast=1 --samples 0 --out build/main
	$(PYTHON) -m model.plot build/main/spec/burst build/burst_tt.png

check: $(DEPS) build/rs_sequencer.vvp
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rtl-test

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# unit matching over 20 mismatch samples at tt, both ranges, with the SNDR of the weights
matching: build
# the budget row of blocks.toml is missed (signoff/pending), so signoff sim exits non-zero even
# when every run gave its currents; model.matching then fails unless all 20 runs are there
	for fast in 1 0; do \
	    $(SIGNOFF) sim $(BLOCKS) matching --corner tt --at fast=$$fast --samples 20 --out build/matching_$$fast; \
	    $(PYTHON) -m model.matching build/matching_$$fast/spec/matching --samples 20 || exit 1; \
	done
