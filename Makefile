# alktrimbandpass build and checks
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: trim test pytest signoff sim sizing layout clean

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk

trim: $(PYTHON)
	$(PYTHON) -m alktrim.trim --corner $(CORNER)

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

sizing: $(PYTHON)
	$(PYTHON) -m alktrim.gmid sweep
	$(PYTHON) -m alktrim.gmid report > doc/sizing.rst

layout: $(PYTHON)
	$(PYTHON) layout/dac_arrays.py

clean:
	rm -rf build
