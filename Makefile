# -----------------------------------------------------------------------------
# Makefile  build, simulate and sign off anaverra
# -----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

SHELL   := /bin/bash

.PHONY: all sim coils coils-check det-cal layout extract rtl model sweeps datasheet crossings crossings-benches crossings-staircase crossings-table test pytest signoff pending clean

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
LAYOUTS := switch drv_last detector drv_front test_mux load_caps gate_bias
PYTHON_EXE ?= python3
layout: $(LAYOUTS:%=build/gds/%.gds)

# each script in a temporary folder of its own: the kit's PCell library writes and then
# removes its preprocessed modules under the temporary folder by fixed names, so two layouts
# built at once (the faults' builds run side by side) removed each other's files
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/$*.py $@; status=$$?; rm -rf $$tmp; exit $$status

# the layouts drawn with a shared module of helpers are rebuilt when it changes
build/gds/drv_last.gds build/gds/drv_front.gds build/gds/test_mux.gds: layout/lv_rows.py
build/gds/detector.gds build/gds/load_caps.gds: layout/plain_cell.py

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
# drain rail, standby with the blocks; pa at tt and ss_hot with and without
# pa_core's estimated metal resistance, and on the schematics alone; the staircase
# with its held step at each crossing and at ss_cold, the rail move from
# x_ss_cold_hi's high rails to ss_cold's low rails. One job a simulation, at most
# CROSS_J ngspice runs at once (taskset the make to as many cores);
# doc/crossings.md is written from the runs
CROSSINGS := x_ss_cold_hi:0.88 x_ff_hot:0.72 x_ss_res_bcs:0.72 x_ss_cap_bcs:0.72 x_ff_cap_wcs:0.88 x_sf:0.72 x_fs:0.72
CROSS_BLOCKS := standby bias_check switch_rc drv_edge det_transfer mux_check
CROSS_J ?= 3
CROSS := signoff sim signoff/crossings/anaverra-crossings.toml
# one line a job: output folder, bench, corner, signoff sim options; longest first
define cross_bench_jobs
for entry in $(CROSSINGS); do c=$${entry%%:*}; v=$${entry##*:}; \
  echo "$$c/vswr vswr $$c --at vdrain=0.88"; done; \
for entry in $(CROSSINGS); do c=$${entry%%:*}; v=$${entry##*:}; \
  for f in 2.4e9 2.44e9 2.4835e9; do echo "$$c/pa_$$f pa $$c --at vdrain=$$v --at fin=$$f"; done; \
  for s in 0 1; do echo "$$c/idle_$$s idle $$c --at vdrain=$$v --at stop_high=$$s"; done; done; \
for entry in tt:0.8 ss_hot:0.72; do c=$${entry%%:*}; v=$${entry##*:}; \
  for s in 1 1e-6; do echo "straps/$$c/strap_$$s pa $$c --at vdrain=$$v --at fin=2.44e9 --at strap=$$s"; done; \
  echo "schematic/$$c pa $$c --at vdrain=$$v --at fin=2.44e9 --schematic"; done; \
for entry in $(CROSSINGS); do c=$${entry%%:*}; \
  for b in $(CROSS_BLOCKS); do echo "$$c/$$b $$b $$c"; done; done
endef
define cross_staircase_jobs
for entry in $(CROSSINGS) ss_cold:0.72; do c=$${entry%%:*}; echo "staircase/$$c staircase $$c"; done
endef
# runs a job list on stdin, CROSS_J at a time, each into build/crossings/FOLDER
define cross_run
xargs -P $(CROSS_J) -L 1 bash -c 'out=build/crossings/$$0; mkdir -p $$(dirname $$out); \
  echo "== $$0"; $(CROSS) $$1 --corner $$2 --samples 0 "$${@:3}" -j 1 --out $$out > $$out.txt 2>&1 \
  || echo "== $$0 exit $$? (a missed row or a failed run; the table fails on a run without figures)"'
endef

crossings: coils-check layout extract rtl model
	@rm -rf build/crossings && mkdir -p build/crossings/staircase
	@git describe --always --dirty > build/crossings/COMMIT && cp build/crossings/COMMIT build/crossings/staircase/COMMIT
	@{ $(cross_staircase_jobs); $(cross_bench_jobs); } | $(cross_run)
	$(PYTHON) tools/crossings_table.py build/crossings doc/crossings.md

# the same runs in two parts (the staircase's own commit in build/crossings/staircase/COMMIT)
crossings-benches: coils-check layout extract rtl model
	@mkdir -p build/crossings && find build/crossings -mindepth 1 -maxdepth 1 ! -name staircase -exec rm -rf {} +
	@git describe --always --dirty > build/crossings/COMMIT
	@{ $(cross_bench_jobs); } | $(cross_run)

crossings-staircase: coils-check layout extract rtl model
	@rm -rf build/crossings/staircase && mkdir -p build/crossings/staircase
	@git describe --always --dirty > build/crossings/staircase/COMMIT
	@{ $(cross_staircase_jobs); } | $(cross_run)

crossings-table:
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
