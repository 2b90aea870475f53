# alktrimbandpass build and checks
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: trim test pytest signoff sim sizing layout crossings model-sweep clean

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

# Once per circuit, outside CI: each block's shortest bench, the trim and the ripple bench at the
# crossings of process, passives, supply and temperature
crossings: $(PYTHON) layout
	signoff sim crossings/crossings.toml kdac rx vcm idd startup bandpass trim psrr --out build/crossings

# Outside CI: model f0 against temperature at every code, at each corner, on the schematic netlists
model-sweep: $(PYTHON)
	@for corner in tt slow_cold fast_hot; do \
		$(PYTHON) -m alktrim.modelbench --corner $$corner --sweep build/model_sweep_$$corner.txt || exit 1; \
	done

sizing: $(PYTHON)
	$(PYTHON) -m alktrim.gmid sweep
	$(PYTHON) -m alktrim.gmid report > doc/sizing.rst

layout: $(PYTHON)
	$(PYTHON) layout/dac_arrays.py

clean:
	rm -rf build
