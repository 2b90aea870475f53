# alktrimbandpass build and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: trim test pytest signoff sim sizing crossings clean

trim:
	$(PYTHON) -m alktrim.trim --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

sim:
	signoff sim signoff/alktrimbandpass.toml $(BENCH) --corner $(CORNER)

sizing:
	$(PYTHON) -m alktrim.gmid sweep
	$(PYTHON) -m alktrim.gmid report > doc/sizing.rst

crossings:
	$(PYTHON) -m alktrim.crossings

clean:
	rm -rf build
