PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS := 1

RECORD := records/column.toml
SOURCES := $(shell find src/tarlo -name '*.py')
CELLS := bitcell bitcell_2x2 bitcell_16x1
VIEWS := $(CELLS:%=build/spice/%.spice) $(CELLS:%=build/gds/%.gds)

.PHONY: all signoff check

all: $(VIEWS)

$(VIEWS) &: $(RECORD) $(SOURCES) build/.deps
	PYTHONPATH=src $(PYTHON) -m tarlo build --record $(RECORD) --out build

build/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[dev]'
	mkdir -p build
	touch $@

signoff: all
	signoff run signoff/column.toml

check: all
	PYTHONPATH=src $(PYTHON) -m pytest -q tests
	$(PYTHON) -m mypy --strict
	signoff run signoff/column.toml
