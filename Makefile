# -----------------------------------------------------------------------------
# Makefile  build, simulate and sign off anaverra
# -----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

SHELL   := /bin/bash

.PHONY: all sim coils coils-check det-cal test pytest signoff pending clean

all: coils-check

# main job: the whole PA at one corner (typical by default)
sim: coils-check
	signoff sim signoff/anaverra.toml pa --corner $(CORNER)

# coil models from the calculator
coils:
	$(PYTHON) -m pacalc coils design/coils.toml --out circuit/coils

# the committed coil models must equal freshly generated ones
coils-check:
	rm -rf build/coils && mkdir -p build/coils
	$(PYTHON) -m pacalc coils design/coils.toml --out build/coils
	@for file in build/coils/*.spice; do \
	  sed '1d' $$file | cmp -s - <(sed '1d' circuit/coils/$$(basename $$file)) \
	    || { echo "coils-check: circuit/coils/$$(basename $$file) differs from the generated model; run make coils"; exit 1; }; \
	done
	@echo "coils-check: $$(ls build/coils/*.spice | wc -l) coil models equal the generated ones"

# detector calibration constant K, from the typical run at 0.8 V
det-cal: coils-check
	$(PYTHON) tools/det_cal.py

# tests: build from source, unit tests, then every sign-off configuration
test: coils-check pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending (unmet and unbuilt items)"; cat signoff/pending

clean:
	rm -rf build
