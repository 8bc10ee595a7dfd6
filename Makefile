PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rudder_slope.toml
PATTERNS := build/patterns/.stamp

.PHONY: all main whole build patterns check signoff clean

all: main

include mk/rtl.mk

build: build/rs_sequencer.vvp $(PATTERNS)

patterns: $(PATTERNS)

$(PATTERNS): model/*.py rtl/rs_sequencer.sv
	$(PYTHON) -m model.patterns build/patterns
	touch $@

# whole DAC at tt, fast range: wake and burst, figures and a plot of the outputs; the
# whole-circuit benches take over 30 minutes of CPU each, so they stay out of the sign-off
# configuration and run from their own
WHOLE := benches/whole.toml

main: build
	$(SIGNOFF) sim $(WHOLE) burst --corner tt --at fast=1 --out build/whole_burst
	$(PYTHON) -m model.plot build/whole_burst/spec/burst build/burst_tt.png

whole: build
	$(SIGNOFF) run $(WHOLE) --out build/whole

check: build/rs_sequencer.vvp
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rtl-test

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
