PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rudder_slope.toml
PATTERNS := build/patterns/.stamp

.PHONY: all main build patterns check signoff clean

all: main

include mk/rtl.mk

build: build/rs_sequencer.vvp $(PATTERNS)

patterns: $(PATTERNS)

$(PATTERNS): model/*.py rtl/rs_sequencer.sv
	$(PYTHON) -m model.patterns build/patterns
	touch $@

# whole DAC at tt, fast range: wake and burst, figures and a plot of the outputs
main: build
	$(SIGNOFF) sim $(CONFIG) burst --corner tt --at fast=1
	$(PYTHON) -m model.plot build/signoff/rudder_slope.sim.burst/spec/burst build/burst_tt.png

check: build/rs_sequencer.vvp
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rtl-test

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
