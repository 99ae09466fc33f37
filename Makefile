# wespa receiver slice

CORNER ?= tt
RUN ?= build/signoff/wespa
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest cocotb

.PHONY: venv lane model budget logic flow slice-table crossings wires2x clock trim datasheet test unit signoff d2g clean

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# Run the transistor lane at one corner
lane: venv
	$(PYTHON) -m wespa.lane --corner $(CORNER) --folder $(BUILD)/runs/lane-$(CORNER)

# Run the block simulations and the model at one corner
model: venv
	$(PYTHON) -m wespa.model_bench --corner $(CORNER) --folder $(BUILD)/runs/model-$(CORNER)

# Run the clock bench at one corner
clock: venv
	$(PYTHON) -m wespa.clock_bench --corner $(CORNER) --folder $(BUILD)/runs/clock-$(CORNER)

# Run the trim bench over mismatch seeds 1 to 10 and 63 at one corner
trim: venv
	$(PYTHON) -m wespa.trim --corner $(CORNER) --folder $(BUILD)/runs/trim-$(CORNER)

# Run each block's shortest bench at the four crossings and record the results
crossings: venv
	$(PYTHON) -m wespa.crossings --jobs 6 --write doc/crossings.md

# Rerun the lane, the coupled-latch bench and the clock bench with every wire load doubled
wires2x: venv
	$(PYTHON) -m wespa.wires2x --corner ss --jobs 6 --write doc/wires2x.md

# Print the voltage and timing budget at one corner
budget: venv
	$(PYTHON) -m wespa.budget --corner $(CORNER)

# Run the logic bench: cocotb cases around the model and the reset test
logic: venv
	$(PYTHON) -m wespa.logic_bench

# Run the logic through the kit's OpenROAD flow and print its slack and route violations
flow:
	python3 flow/run.py --folder $(BUILD)/runs/flow

# Regenerate a slice table of the logic bench from the model at one corner (tt by default)
slice-table: venv
	$(PYTHON) -m wespa.model_bench --corner $(CORNER) --folder $(BUILD)/runs/model-table-$(CORNER) --table tests/cases/slice_table_$(CORNER).json

# Write doc/datasheet.md and its plots from one sign-off run folder
datasheet: venv
	$(PYTHON) -m wespa.datasheet $(RUN) --doc doc

# Regenerate the d2g map from the netlist
d2g:
	python3 -m wespa.d2gmap

# Unit tests of the measurements, channel and generated tables
unit: venv
	$(PYTHON) -m pytest -q tests

# Whole sign-off run
signoff: venv
	signoff run signoff/wespa.toml

test: unit signoff

clean:
	rm -rf $(BUILD)
