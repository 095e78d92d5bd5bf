# Sequencer RTL: co-simulation image and testbench (run from anywhere)

ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL      := $(ROOT)/rtl
BUILD    := $(ROOT)/build/rtl
IVERILOG := iverilog -g2012 -Wall
VVP      := vvp -N

SOURCES := $(RTL)/sar_sequencer.sv

.PHONY: all cosim test selfcheck clean

all: cosim

# ngspice lowers the case of sim_args, so the image keeps a lower-case name
cosim: $(BUILD)/dansar_cosim.vvp

$(BUILD)/dansar_cosim.vvp: $(RTL)/dansar_cosim.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -s dansar_cosim -o $@ $^

$(BUILD)/tb_sequencer.vvp: $(RTL)/tb_sequencer.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -s tb_sequencer -o $@ $^

test: $(BUILD)/tb_sequencer.vvp
	$(VVP) $<

# The sign-off bench: tb_selfcheck against the rules in dansar/sequencer.py
selfcheck:
	cd $(ROOT) && SIGNOFF_DIR=$(ROOT)/build/sequencer python3 benches/sequencer.py

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
