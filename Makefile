PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/hevel.toml

# CELL LISTS
# Read from the cell table in hevel/library.py, which needs no package of
# the environment, so they are known before .venv exists.
CELLS := $(shell $(PYTHON_BASE) -m hevel.library all)
LIB_CELLS := $(shell $(PYTHON_BASE) -m hevel.library liberty)
BENCH_CELLS := $(shell $(PYTHON_BASE) -m hevel.library bench)
FILL_CELLS := $(shell $(PYTHON_BASE) -m hevel.library fill)
ifeq ($(strip $(CELLS)),)
$(error the cell table in hevel/library.py gave no cells)
endif
LIB_JOBS ?= $(shell nproc)
SIGNOFF_JOBS ?= $(shell nproc)
BLOCK := build/block
BLOCK_CORES ?= $(shell nproc)
BLOCK_RESULTS := $(BLOCK)/work/results/ihp-sg13g2/hevel_block/base

FPD_RUNS ?= build/signoff/hevel/spec/fpd

# DESIGN STUDY
# Variants of hevel_nvl and hevel_calsw, read from their own configuration;
# the unit sweep's bench stands in a configuration of its own, outside CI
SWEEP_CONFIG := signoff/sweep.toml
STUDY_CONFIG := signoff/study.toml
SWEEP_CELLS ?= $(shell $(PYTHON_BASE) -m hevel.sweep --list)
UNIT_SWEEP := build/signoff/unit_sweep
STAGE_DELAYS := build/signoff/stages
GRID_JOBS ?= 3
YIELD_SEED ?= 20261220

.PHONY: all views build-views lib verilog datasheets fpd-plot sweep-views study-views unit-sweep speed-sweep stage-delays fpd-yield block signoff derate test unit clean

# the block reads the Liberty that views commits, and sign-off reads the block
all: views .WAIT block .WAIT signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# GDS, LEF and Liberty into build/, then the committed views refreshed from
# them, and the Verilog models and datasheets from those
views: build-views lib
	cp build/lef/*.lef lef/
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(PYTHON) -m hevel.characterise.verilog --out cells $(LIB_CELLS)
	$(PYTHON) -m hevel.datasheet --out build/datasheets $(CELLS)
	cp build/datasheets/*.md doc/datasheets/

build-views: $(VENV)/installed
	$(PYTHON) -m hevel.build --gds build/gds --lef build/lef $(CELLS)

# extracted netlists of the cells with Liberty, then tt and ss
lib: build-views
	signoff extract $(CONFIG) $(LIB_CELLS)
	$(PYTHON) -m hevel.characterise --out build/lib --lef "build/lef/{cell}.lef" --jobs $(LIB_JOBS) $(LIB_CELLS)

# Verilog models from the committed Liberty, so that they follow lib/ only
verilog: $(VENV)/installed
	$(PYTHON) -m hevel.characterise.verilog --out cells $(LIB_CELLS)

# datasheets from the committed LEF and Liberty, for the rebuilt check
datasheets: $(VENV)/installed
	$(PYTHON) -m hevel.datasheet --out build/datasheets $(CELLS)

# the floating-gate potential diagram from the FPD bench reports of a sign-off
# run at tt and ss (FPD_RUNS=build/signoff/hevel.sim.fpd/spec/fpd after signoff sim)
fpd-plot: $(VENV)/installed
	cp $(FPD_RUNS)/tt/fpd_tt.csv $(FPD_RUNS)/ss/fpd_ss.csv doc/
	$(PYTHON) -m hevel.fpdplot doc/fpd_tt.csv doc/fpd_ss.csv --out doc/fpd.svg

# GDS, LEF and schematic of the variants into build/sweep, then their
# extracted netlists; the library's tap closes their rows in sign-off
sweep-views: $(VENV)/installed
	$(PYTHON) -m hevel.build --gds build/gds --lef build/lef hevel_tap
	$(PYTHON) -m hevel.sweep --out build/sweep $(SWEEP_CELLS)
	signoff extract $(SWEEP_CONFIG) $(SWEEP_CELLS) --to build/sweep/extracted

# the unit sweep's variants at the library's inverter size, which the
# chosen study simulates beside the library's hevel_nvl; the tap comes from build-views
study-views: build-views
	cells="$$($(PYTHON) -m hevel.unitsweep chosen --list)" && \
	$(PYTHON) -m hevel.sweep --out build/sweep $$cells && \
	signoff extract $(SWEEP_CONFIG) $$cells --to build/sweep/extracted

# the whole grid of the unit sweep with retention, at tt and ss side by side
# and GRID_JOBS variants at once in each, then the retention alone on a
# typical die at 125 C and 1.32 V, and the table of both in doc/
unit-sweep: sweep-views
	rm -rf $(UNIT_SWEEP) $(UNIT_SWEEP)_hot
	signoff sim $(STUDY_CONFIG) unit_sweep -D sweep="grid --retention --jobs $(GRID_JOBS)" -j 2 --out $(UNIT_SWEEP)
	signoff sim $(STUDY_CONFIG) unit_sweep -D sweep="grid --retention-only --jobs $(GRID_JOBS)" --corner tt \
		--at temp=125 --at vdd=1.32 --out $(UNIT_SWEEP)_hot
	$(PYTHON) -m hevel.unitsweep table --out doc/unit_sweep.csv $(UNIT_SWEEP) $(UNIT_SWEEP)_hot

# the delay of each stage along hevel_nvl's slowest fresh arc, extracted and
# on the schematic, at tt and ss with one corner a core
stage-delays: build-views
	signoff sim $(STUDY_CONFIG) stages --corner tt,ss -j 2 --out $(STAGE_DELAYS)
	signoff sim $(STUDY_CONFIG) stages --corner tt,ss -j 2 --schematic --out $(STAGE_DELAYS)_schematic

# the core speed study and its drive 2 variants on the mirrored floorplan,
# with retention, then retention alone on the hot typical die; their rows
# replace those of the same variants in doc/unit_sweep.csv
SPEED := build/signoff/speed
DRIVE := build/signoff/drive
speed-sweep: build-views
	cells="$$($(PYTHON) -m hevel.unitsweep speed --list) $$($(PYTHON) -m hevel.unitsweep drive --list)" && \
	$(PYTHON) -m hevel.sweep --out build/sweep $$cells && \
	signoff extract $(SWEEP_CONFIG) $$cells --to build/sweep/extracted
	for study in speed drive; do \
		signoff sim $(STUDY_CONFIG) unit_sweep -D sweep="$$study --retention --jobs $(GRID_JOBS)" -j 2 \
			--out build/signoff/$$study || exit 1; \
		signoff sim $(STUDY_CONFIG) unit_sweep -D sweep="$$study --retention-only --jobs $(GRID_JOBS)" --corner tt \
			--at temp=125 --at vdd=1.32 --out build/signoff/$${study}_hot || exit 1; \
	done
	$(PYTHON) -m hevel.unitsweep table --out doc/unit_sweep.csv --keep doc/unit_sweep.csv \
		--kept-note "former floorplan of commit ae5d4e7, gates shifted the same way only" \
		$(SPEED) $(SPEED)_hot $(DRIVE) $(DRIVE)_hot

# the yield of the FPD bench over 300 mismatch samples at tt
fpd-yield: build-views
	signoff sim $(CONFIG) fpd --corner tt --samples 300 --seed $(YIELD_SEED) -j $(SIGNOFF_JOBS) --out build/signoff/fpd_yield

# the routed block, placed and routed by OpenROAD-flow-scripts on a copy
# of the kit's platform that holds our site and cells; the flow takes its
# steps one at a time, whatever --jobs make test runs with
block: build-views
	@test -d "$(FLOW_HOME)/platforms" || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	$(PYTHON) -m hevel.block prepare --flow-home $(FLOW_HOME) --site build/lef/site.lef \
		--lib lib/hevel_tt_1p20V_25C.lib --out $(BLOCK) $(CELLS:%=build/lef/%.lef)
	rm -rf $(BLOCK)/work
	$(MAKE) --jobs=1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK)/work NUM_CORES=$(BLOCK_CORES) HEVEL_CELLS="$(CELLS)" \
		HEVEL_FILL_CELLS="$(FILL_CELLS)" HEVEL_ANALOG_CELLS="$(BENCH_CELLS)" finish
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK)/
	$(PYTHON) -m hevel.block check --netlist flow/hevel_block.v --final $(BLOCK)/6_final.v \
		--gds $(BLOCK)/6_final.gds --run-dir $(BLOCK)/antenna

# the committed drift derate must agree with the run's drift bench
signoff:
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS)
	$(PYTHON) -m hevel.block derate --values build/signoff/hevel/spec/values.csv --tcl flow/nvl_derate.tcl

# hevel_nvl's drift derate for the block's timing, from the last sign-off run
derate: $(VENV)/installed
	$(PYTHON) -m hevel.block derate --write --values build/signoff/hevel/spec/values.csv --tcl flow/nvl_derate.tcl \
		--source "the sign-off run of commit $(shell git rev-parse --short HEAD)"

# CI leaves the committed views alone, so the rebuilt check compares them with build/.
# The characterisation, the datasheets, the unit tests and the routed block
# need only the views, so they share the cores.
test: $(VENV)/installed
	$(MAKE) --no-print-directory --jobs=4 --output-sync=target lib datasheets unit block
	$(MAKE) --no-print-directory signoff

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
