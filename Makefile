PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/hevel.toml
CELLS := hevel_preinv hevel_maininv hevel_calsw hevel_cfg3 hevel_tap hevel_fill_1 hevel_fill_2 hevel_fill_4

.PHONY: all views build-views signoff test unit clean

all: views signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# GDS and LEF into build/, then the committed LEF refreshed from them
views: build-views
	cp build/lef/*.lef lef/

build-views: $(VENV)/installed
	$(PYTHON) -m hevel.build --gds build/gds --lef build/lef $(CELLS)

signoff:
	signoff run $(CONFIG)

# CI leaves lef/ alone, so the rebuilt check compares it with build/lef
test: $(VENV)/installed build-views unit signoff

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
