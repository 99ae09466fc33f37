# wespa receiver slice

CORNER ?= tt
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest cocotb

.PHONY: venv lane test unit signoff d2g clean

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# Run the transistor lane at one corner
lane: venv
	$(PYTHON) -m wespa.lane --corner $(CORNER) --folder $(BUILD)/runs/lane-$(CORNER)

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
