# -----------------------------------------------------------------------------
# Makefile  build, simulate and sign off anaverra
# -----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

SHELL   := /bin/bash

.PHONY: all sim coils coils-check det-cal layout extract rtl model sweeps datasheet crossings test pytest signoff pending clean

all: coils-check

# main job: the whole PA once at one corner (typical by default), one drain rail, 2.44 GHz
VDRAIN  ?= 0.8
sim: coils-check layout extract rtl model
	signoff sim signoff/anaverra.toml pa --corner $(CORNER) --samples 0 --at vdrain=$(VDRAIN) --at fin=2.44e9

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

# drawn blocks: each klayout.db script writes its GDS to build/gds (no GDS is committed)
LAYOUTS := switch drv_last detector
PYTHON_EXE ?= python3
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@

# extracted netlists: Magic's one instance a finger (signoff extract), regrouped into
# the drawn PCell instances, since the hv model gives every instance its own gate resistance
extract: $(LAYOUTS:%=build/regrouped/%.spice)

build/regrouped/%.spice: build/gds/%.gds circuit/%.spice tools/regroup.py
	signoff extract signoff/extract/drawn.toml $*
	$(PYTHON) tools/regroup.py build/extracted/$*.spice circuit/$*.spice $@

# control logic: Icarus image for d_cosim and the logic benches
rtl: build/rtl/pa_ctrl.vvp

build/rtl/pa_ctrl.vvp: rtl/pa_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Verilog-A model, compiled to OSDI
model: build/model/anaverra_pa.osdi

build/model/anaverra_pa.osdi: model/anaverra_pa.va
	@mkdir -p build/model
	openvaf $< -o $@

# the model's band, supply and temperature sweeps at each corner: doc/model_sweeps.csv;
# MODEL_RUN= reuses the model bench's fits of a sign-off run instead of running it again
MODEL_RUN ?=
sweeps: coils-check layout extract rtl model
	$(PYTHON) tools/model_sweeps.py --out doc/model_sweeps.csv $(if $(MODEL_RUN),--run $(MODEL_RUN))

# datasheet plots and tables, from a sign-off run and the model's sweeps; the run's
# commit comes from RUN/COMMIT (signoff writes none: write it after the run) or COMMIT=
RUN    ?= build/signoff/anaverra
COMMIT ?=
datasheet:
	$(PYTHON) tools/datasheet.py --run $(RUN) --sweeps doc/model_sweeps.csv --out doc $(if $(COMMIT),--commit $(COMMIT))

# corner crossings, run once outside CI: each bench at each crossing at its own
# rails, pa over the band, idle stopping low and high, vswr at its rows' 0.88 V
# drain rail, standby with the blocks; two crossings at a time;
# then pa at tt and ss_hot with and without pa_core's estimated metal resistance,
# and on the schematics alone; doc/crossings.md is written from the runs
CROSSINGS := x_ss_cold_hi:0.88 x_ff_hot:0.72 x_ss_res_bcs:0.72 x_ss_cap_bcs:0.72 x_ff_cap_wcs:0.88 x_sf:0.72 x_fs:0.72
CROSS_BLOCKS := switch_rc drv_edge bias_check det_transfer mux_check standby
CROSS := signoff sim signoff/crossings/anaverra-crossings.toml
crossings: coils-check layout extract rtl model
	@rm -rf build/crossings && mkdir -p build/crossings
	@git describe --always --dirty > build/crossings/COMMIT && mkdir -p build/crossings/straps build/crossings/schematic
	@echo $(CROSSINGS) | tr ' ' '\n' | xargs -P 2 -I ENTRY bash -c '\
	  entry=ENTRY; corner=$${entry%%:*}; rail=$${entry##*:}; out=build/crossings/$$corner; \
	  echo "== crossing $$corner ($$rail V)"; \
	  $(CROSS) pa --corner $$corner --samples 0 --at vdrain=$$rail --at fin=2.4e9,2.44e9,2.4835e9 -j 3 \
	    --out $$out/pa > $$out.pa.txt & \
	  $(CROSS) idle --corner $$corner --samples 0 --at vdrain=$$rail --at stop_high=0,1 -j 2 \
	    --out $$out/idle > $$out.idle.txt; \
	  $(CROSS) $(CROSS_BLOCKS) --corner $$corner --samples 0 -j 2 \
	    --out $$out/blocks > $$out.blocks.txt; \
	  $(CROSS) vswr --corner $$corner --samples 0 --at vdrain=0.88 -j 1 \
	    --out $$out/vswr > $$out.vswr.txt; wait'
	@for entry in tt:0.8 ss_hot:0.72; do corner=$${entry%%:*}; rail=$${entry##*:}; \
	  echo "== $$corner with and without the estimated metal resistance"; \
	  $(CROSS) pa --corner $$corner --samples 0 --at vdrain=$$rail --at fin=2.44e9 --at strap=1,1e-6 -j 2 \
	    --out build/crossings/straps/$$corner > build/crossings/straps/$$corner.txt & \
	  $(CROSS) pa --corner $$corner --samples 0 --at vdrain=$$rail --at fin=2.44e9 --schematic -j 1 \
	    --out build/crossings/schematic/$$corner > build/crossings/schematic/$$corner.txt & \
	done; wait
	$(PYTHON) tools/crossings_table.py build/crossings doc/crossings.md

# detector calibration constant K, from the typical run at 0.8 V
det-cal: coils-check layout extract rtl model
	$(PYTHON) tools/det_cal.py

# tests: build from source, unit tests, then every sign-off configuration
test: coils-check layout extract rtl model pytest signoff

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
