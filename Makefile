# alktrimbandpass build and checks
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
RUN ?= build/signoff/alktrimbandpass/spec
RUN_NAME ?=

.PHONY: help trim test pytest signoff sim sizing layout gradient crossings mismatch-sweep datasheet noise-attribution model-sweep runtime include clean

# Times were measured on this machine (8 cores); make test's is that of the clean-clone CI run.
help:
	@echo "make trim       production trim at CORNER (tt), 3.3 V and 27 C, then f0, Q and gain at every code, each row met or missed; about 2.5 min on one core"
	@echo "make test       pytest, then signoff run on every configuration in signoff/; about 26 min on 8 cores"
	@echo "make pytest     the measurement tests, with four short ngspice runs of the instance deck; about 35 s once build/venv exists"
	@echo "make sim        one bench at one corner, BENCH=idd CORNER=tt; about 30 s for idd or codestep, 2.5 min for interface, on one core, longer with samples or supply and temperature points"
	@echo "make layout     draws the mirror arrays and the passive network into build/gds; about 8 s"
	@echo "make sizing     gm/ID sweeps and doc/sizing.rst; about 45 s on one core"
	@echo "make gradient   K error of the mirror array plans under threshold gradients, doc/gradient.rst; under 1 s"
	@echo "make crossings  shortest benches, trim and ripple at the crossings, outside CI; not timed here"
	@echo "make mismatch-sweep Q and gain at every code 1 to 15 with 30 mismatch samples at slow_cold, outside CI"
	@echo "make noise-attribution  each part of the filter made noiseless in turn at tt, outside CI; about 2 min, two ngspice runs at a time"
	@echo "make model-sweep the model's f0 against temperature at every code at the three corners, extracted, outside CI; about 6 min on 3 cores"
	@echo "make datasheet  doc/datasheet.rst and its plots from the run in RUN; about 2 s"
	@echo "make include    build/alktrimbandpass_extracted.inc, the macro with its drawn cells as extracted, from a views run at tt; about 1 min"
	@echo "make runtime    runs and CPU minutes of each bench in RUN, for the table in the README; about 1 s"
	@echo "make clean      removes build/"

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk matplotlib

# signoff runs the trim at each supply and temperature point of its rows and prints each row met or missed
trim: $(PYTHON) layout
	signoff sim signoff/alktrimbandpass.toml trim --corner $(CORNER) --at temp=27 --at vdd=3.3 --samples 0 -j 1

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

# Outside CI: q_tracking_mismatch at every code, where CI runs codes 1, 7, 8 and 15
mismatch-sweep: $(PYTHON) layout
	signoff sim signoff/alktrimbandpass.toml bandpass --corner slow_cold --samples 30 --at every_code=1 -j 4 --out build/mismatch_sweep

# Outside CI: each part of the filter made noiseless in turn at tt, written to doc/noise_attribution.rst
noise-attribution: $(PYTHON)
	$(PYTHON) -m alktrim.noise attribution

# Outside CI: model f0 against temperature at every code, at each corner, on the extracted
# arrays and passive network; the tables land in build/model_sweep/spec/model_sweep/CORNER/
model-sweep: $(PYTHON) layout
	signoff sim signoff/alktrimbandpass.toml model_sweep --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/model_sweep

sizing: $(PYTHON)
	$(PYTHON) -m alktrim.gmid sweep
	$(PYTHON) -m alktrim.gmid report > doc/sizing.rst

datasheet: $(PYTHON)
	$(PYTHON) -m alktrim.datasheet $(RUN) --run "$(RUN_NAME)"

layout: $(PYTHON)
	$(PYTHON) layout/dac_arrays.py
	$(PYTHON) layout/rc_network.py

# The integrator's include of the extracted view; alktrimbandpass.inc stays the schematic view
include: $(PYTHON) layout
	signoff sim signoff/alktrimbandpass.toml views --corner tt --samples 0 -j 1 --out build/include
	$(PYTHON) -m alktrim.views extracted-include build/include/spec/views/tt/cells.spice build/alktrimbandpass_extracted.inc

# The placement plans under threshold gradients, from the plans alone
gradient: $(PYTHON)
	$(PYTHON) -m alktrim.gradient > build/gradient.rst
	mv build/gradient.rst doc/gradient.rst

runtime: $(PYTHON)
	$(PYTHON) -m alktrim.runtime $(RUN)

clean:
	rm -rf build
