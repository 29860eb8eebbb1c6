# Sequencer compiled for d_cosim

# compile the sequencer for the Icarus runtime of d_cosim
build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	@echo "iverilog: $< -> $@"
	iverilog -g2012 -Wall -s sequencer -o $@ $<

.PHONY: sequencer
sequencer: build/sequencer.vvp
