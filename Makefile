# myshaperfrontend build and test targets

BUILD := build
IVERILOG ?= iverilog
NGSPICE ?= ngspice
PYTHON ?= python3

SEQ_SOURCES := rtl/fe_seq.sv rtl/fe_seq_cosim.sv

.PHONY: all seq seq-smoke layout test typical crossings check clean

all: seq

# Sequencer for ngspice d_cosim (Icarus)
seq: $(BUILD)/fe_seq_cosim.vvp

$(BUILD)/fe_seq_cosim.vvp: $(SEQ_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -s fe_seq_cosim -o $@ $(SEQ_SOURCES)

$(BUILD):
	mkdir -p $@

# stage 1 drawn by its Magic script; the GDS stays in build/
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/fe_stage1.gds $(BUILD)/layout/fe_stage1.sim.spice

$(BUILD)/layout/fe_stage1.gds: layout/fe_stage1.tcl
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/fe_stage1.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1 \
		|| { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	test -s $@

# Magic's extraction of stage 1, with its parallel fingers merged for the chain's benches
$(BUILD)/layout/fe_stage1.sim.spice: $(BUILD)/layout/fe_stage1.gds cells/fe_stage1.spice cells/fe_capdac_hi.spice \
		tools/merge_parallel.py layout/extract.toml
	signoff extract layout/extract.toml fe_stage1
	$(PYTHON) tools/merge_parallel.py $(BUILD)/extracted/fe_stage1.spice $@

seq-smoke: seq
	$(NGSPICE) -b benches/seq_smoke.sp

test: seq layout
	$(PYTHON) -m pytest -q tests

# every bench of the chain once at the typical corner, with its figures
BENCHES := pulse linearity noise wake supply powerdown offset loops refstart reset trim headroom history supply_step stage1_swing pileup
typical: seq layout
	for bench in $(BENCHES); do signoff sim signoff/frontend.toml $$bench --corner tt || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI; doc/crossings.rst records them
CROSSING_CORNERS := ss_cold_lowrc ff_hot_lowvdd ff_cold_highvdd tt_hot_lowvdd ss_hot_highrc_highvdd
CROSSING_BENCHES := refstart headroom reset trim pulse loops
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(bench).$(corner).txt))

crossings: seq layout $(CROSSING_RUNS)
	@cat $(CROSSING_RUNS)

$(BUILD)/crossings/%.txt: | seq layout
	@mkdir -p $(dir $@)
	@# a missed row or a failed run is recorded with its exit status, and the other runs go on
	signoff sim benches/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--samples 0 --out $(BUILD)/crossings/run.$* > $@.part 2>&1; echo "exit status $$?" >> $@.part; mv $@.part $@

# what CI runs: the tests, then the whole sign-off of each configuration
check: test model
	signoff run signoff/frontend.toml
	signoff run signoff/stage1.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ---------------------------------------------------------------- behavioural model

OPENVAF ?= openvaf

.PHONY: model model-records
model: $(BUILD)/model/fe_chain.osdi

$(BUILD)/model/fe_chain.osdi: model/fe_chain.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# long records on the model, outside CI: the model bench fits the chain at one corner, and the
# linearity sweep and the pile-up record run on those parameters; doc/model.rst records them
MODEL_CORNER ?= tt
model-records: model seq layout
	signoff sim signoff/frontend.toml model --corner $(MODEL_CORNER) --samples 0 --out $(BUILD)/model/fit_$(MODEL_CORNER)
	$(PYTHON) -m model.records $(BUILD)/model/fit_$(MODEL_CORNER)/spec/model/$(MODEL_CORNER)/model_parameters.json \
		$(BUILD)/model/records_$(MODEL_CORNER)

# ---------------------------------------------------------------- sequencer tests

.PHONY: seqreset seqbench

# the Icarus reset test and the bench with the tuner, each judged against its row at tt
seqreset:
	signoff sim signoff/frontend.toml seqreset --corner tt --samples 0 --out $(BUILD)/signoff/seqreset

seqbench: seq
	signoff sim signoff/frontend.toml seqbench --corner tt --samples 0 --out $(BUILD)/signoff/seqbench

# ---------------------------------------------------------------- sequencer flow

# fe_seq through the stock OpenROAD flow, with the flow bench's figures
.PHONY: flow
flow:
	bash flow/run.sh

clean:
	rm -rf $(BUILD)
