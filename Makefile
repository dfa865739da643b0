PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/hevel.toml
CELLS := hevel_preinv hevel_maininv hevel_calsw hevel_cfg3 hevel_rbuf_1 hevel_tap hevel_fill_1 hevel_fill_2 hevel_fill_4
LIB_CELLS := hevel_cfg3 hevel_rbuf_1
LIB_JOBS ?= $(shell nproc)

.PHONY: all views build-views lib verilog datasheets signoff test unit clean

all: views signoff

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
	$(PYTHON) -m hevel.datasheet --out doc/datasheets $(CELLS)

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

signoff:
	signoff run $(CONFIG)

# CI leaves the committed views alone, so the rebuilt check compares them with build/
test: $(VENV)/installed build-views lib datasheets unit signoff

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
