# myshaperfrontend build and test targets

BUILD := build
IVERILOG ?= iverilog
NGSPICE ?= ngspice
PYTHON ?= python3

SEQ_SOURCES := rtl/fe_seq.sv rtl/fe_seq_cosim.sv

.PHONY: all seq seq-smoke test clean

all: seq

# Sequencer for ngspice d_cosim (Icarus)
seq: $(BUILD)/fe_seq_cosim.vvp

$(BUILD)/fe_seq_cosim.vvp: $(SEQ_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -s fe_seq_cosim -o $@ $(SEQ_SOURCES)

$(BUILD):
	mkdir -p $@

seq-smoke: seq
	$(NGSPICE) -b benches/seq_smoke.sp

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
