SIGNOFF ?= signoff
CONFIG := signoff/etaquad.toml
CORNERS := tt,ss_hot,ff_cold,ss_cold,ff_hot

# PYTHON ENVIRONMENT
# Made from requirements.txt on first use. The benches that signoff starts call python3, so the
# environment stands first on PATH for every recipe.
VENV := build/venv
HOST_PYTHON := $(shell command -v python3)
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all build venv test typ tables inmux-ron cmstep hold crossings mismatch accuracy layout flow seqbench signoff clean

all: build

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

DRAWN := fg_core mirror servo_amp zero averager
GDS := $(DRAWN:%=build/gds/%.gds)

build: venv build/etaquad_seq.vvp $(GDS)

build/etaquad_seq.vvp: rtl/etaquad_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

test: venv
	$(PYTHON) -m pytest -q tests

# whole detector at typical, 10 MHz tone
typ: build
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --out build/run-typ

# gm/ID tables at every corner, then the sizes that the SPICE takes from them
tables: venv
	$(SIGNOFF) sim $(CONFIG) gmid --corner $(CORNERS) --out build/run-tables
	$(PYTHON) -m etaquad.tables report build/tables

# design review R2: input switch on-resistance at the slow corners
inmux-ron: venv
	$(SIGNOFF) sim $(CONFIG) blk_inmux --corner ss_cold,ss_hot --out build/run-inmux

# design review R9: 100 mV common-mode step after the zero is stored
cmstep: build
	$(SIGNOFF) sim $(CONFIG) cmstep --corner $(CORNERS) --out build/run-cmstep

# the drawn blocks in sky130A, then checked and extracted by signoff
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/sky130.py $(VENV)/ready
	$(PYTHON) $<

# 3 ms records at ss_hot and ff_hot, refresh running and stopped, five mismatch seeds at ss_hot, and at
# ff_hot the refresh stopped with the pair 50 nA high and low
hold: build
	$(SIGNOFF) sim $(CONFIG) hold_record --corner ss_hot,ff_hot --out build/run-hold

# 30 mismatch seeds of offset at ss_hot and ff_hot and of startup_tone and twopoint at typical, then the
# offset of the three worst ss_hot seeds with one block's mismatch at a time. A missed figure makes signoff
# exit 1, so its exit code is ignored, and the table fails on any sample that printed no figure.
mismatch: build
	-$(SIGNOFF) sim tools/mismatch.toml offset --corner ss_hot,ff_hot -j 3 --out build/run-mismatch-offset
	-$(SIGNOFF) sim tools/mismatch.toml startup_tone twopoint --corner tt -j 3 --out build/run-mismatch-tt
	$(PYTHON) -m etaquad.mismatch table build/run-mismatch-offset build/run-mismatch-tt > build/run-mismatch-table.txt
	cat build/run-mismatch-table.txt
	$(PYTHON) -m etaquad.mismatch sensitivity build/run-mismatch-offset build/run-mismatch-sensitivity -j 3 > build/run-mismatch-sensitivity.txt
	cat build/run-mismatch-sensitivity.txt

# each row's bench at its worst corner under the sign-off's setting and tighter ones, in copies of HEAD
accuracy: build
	$(PYTHON) tools/accuracy.py --jobs 3 --out build/accuracy

# the sequencer in Icarus around the Verilog-A model, and the Icarus reset test
seqbench: venv
	mkdir -p build/seqbench
	SIGNOFF_DIR=build/seqbench $(PYTHON) -m etaquad.seqbench

# each block's own bench, and the buffers' loop, once at the crossings of the specification's ranges
CROSSINGS := ss_cold_high_vdd,ff_hot_low_vdd,ss_hot_passives_low,ff_cold_passives_high,ss_cold_passives_low
CROSSING_BENCHES := blk_fg_core blk_rstboost blk_inmux blk_bias blk_servo_amp blk_mirror blk_zero blk_averager blk_testbuf testbuf_loop
crossings: build
	$(SIGNOFF) sim tools/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/run-crossings

# the sequencer through the stock OpenROAD flow at its slow and fast corners
flow: venv
	flow/run.sh

# test mode at typical: two DC points at atout - atref, the 10 MHz output predicted from them and measured
testmode: build
	$(SIGNOFF) sim $(CONFIG) twopoint --corner tt --out build/run-testmode

# the model fitted from block runs at every corner, against the transistors at 300 mV and 10 MHz
model: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) --out build/run-model

# records on the fitted model, too long for CI
model-linearity: venv
	$(PYTHON) -m etaquad.records linearity build/run-model build/records

model-frequency: venv
	$(PYTHON) -m etaquad.records frequency build/run-model build/records

model-temperature: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at temp=-40,0,27,85,125 --out build/run-model-temperature
	$(PYTHON) -m etaquad.records temperature build/run-model-temperature build/records

# every configuration in signoff/, one after another
signoff: build
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
