# alktrimbandpass build and checks
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: help trim test pytest signoff sim sizing layout crossings datasheet clean

help:
	@echo "HELP_PLACEHOLDER"

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk matplotlib

# The locked rows of the trim hold their figures at the supply and temperature ends, which
# only signoff runs; here the trim and the sweep run at the corner's own supply and temperature.
trim: $(PYTHON)
	$(PYTHON) -m alktrim.judge trim "$(CORNER), schematic netlists" -- $(PYTHON) -m alktrim.trim --corner $(CORNER)

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON) layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

sim: $(PYTHON) layout
	signoff sim signoff/alktrimbandpass.toml $(BENCH) --corner $(CORNER)

# Once per circuit, outside CI: each block's shortest bench, the trim and the ripple bench at the
# crossings of process, passives, supply and temperature
crossings: $(PYTHON) layout
	signoff sim crossings/crossings.toml kdac rx vcm idd startup bandpass trim psrr --out build/crossings

sizing: $(PYTHON)
	$(PYTHON) -m alktrim.gmid sweep
	$(PYTHON) -m alktrim.gmid report > doc/sizing.rst

layout: $(PYTHON)
	$(PYTHON) layout/dac_arrays.py

clean:
	rm -rf build
