IVERILOG ?= iverilog
VVP ?= vvp

build/rs_sequencer.vvp: rtl/rs_sequencer.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s rs_sequencer -o $@ $<

build/tb_rs_sequencer.vvp: rtl/rs_sequencer.sv tests/rtl/tb_rs_sequencer.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s tb_rs_sequencer -o $@ $^

.PHONY: rtl-test
rtl-test: build/tb_rs_sequencer.vvp
	$(VVP) -n $<
