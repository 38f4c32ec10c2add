# myshaperfrontend build and test targets

BUILD := build
IVERILOG ?= iverilog
NGSPICE ?= ngspice
PYTHON ?= python3

SEQ_SOURCES := rtl/fe_seq.sv rtl/fe_seq_cosim.sv

.PHONY: all seq seq-smoke test typical check clean

all: seq

# Sequencer for ngspice d_cosim (Icarus)
seq: $(BUILD)/fe_seq_cosim.vvp

$(BUILD)/fe_seq_cosim.vvp: $(SEQ_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -s fe_seq_cosim -o $@ $(SEQ_SOURCES)

$(BUILD):
	mkdir -p $@

seq-smoke: seq
	$(NGSPICE) -b benches/seq_smoke.sp

test: seq
	$(PYTHON) -m pytest -q tests

# every bench of the chain once at the typical corner, with its figures
BENCHES := pulse linearity noise wake supply powerdown offset loops refstart
typical: seq
	for bench in $(BENCHES); do signoff sim signoff/frontend.toml $$bench --corner tt || exit 1; done

# what CI runs: the tests, then the whole sign-off
check: test
	signoff run signoff/frontend.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
