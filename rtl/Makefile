# Sequencer build for ngspice d_cosim

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
VVP := $(ROOT)/build/rtl/hmix_seq.vvp
SOURCES := $(ROOT)/rtl/hmix_seq.sv $(ROOT)/rtl/hmix_seq_cosim.sv

.PHONY: all lint clean

all: $(VVP)

# Compile with the wrapper as the only root, because ivlng takes its ports from the first root module
$(VVP): $(SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s hmix_seq_cosim -o $@ $(SOURCES)

lint:
	verilator --lint-only -Wall --top-module hmix_seq_cosim $(SOURCES)

clean:
	rm -f $(VVP)
