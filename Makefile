# wespa receiver slice

CORNER ?= tt
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest

.PHONY: venv lane test clean

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

clean:
	rm -rf $(BUILD)
