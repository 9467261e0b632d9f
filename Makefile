# eclink build and test

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt_025C_1v80
CELLS := clkinv_4 buf_8 nand3_2 a22oi_1 mux2_4 ebufn_2
JOBS ?= $(shell nproc)

.PHONY: all setup lib extract char libraries refine test pytest scale-test equation-test signoff pending bench bench-liberty kit-liberty clean

all: lib

# Install the package and its Python dependencies into a venv
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# Extract and characterise the sample cells at tt, then write the library products
lib: setup extract char libraries

extract: setup
	$(BIN)/eclink extract $(CELLS)

char: setup
	$(BIN)/eclink char --corner $(CORNER) -o build/cells -j $(JOBS)

libraries: setup
	mkdir -p build/lib
	$(BIN)/eclink merge build/cells/*.lib -o build/lib/ecl_tt.lib
	$(BIN)/eclink subset build/lib/ecl_tt.lib --cells clkinv_4,buf_8 -o build/lib/ecl_tt_subset.lib
	$(BIN)/eclink scale build/lib/ecl_tt.lib --cap 1.05 -o build/lib/ecl_tt_cap105.lib

# Developer run: refine the index grids and rewrite grids/
refine: setup extract
	$(BIN)/eclink char --corner $(CORNER) -o build/cells -j $(JOBS) --refine

# Build afresh, then judge what was built
test: lib pytest signoff pending

pytest: setup
	$(BIN)/python -m pytest -q -rA tests

scale-test: setup
	$(BIN)/python -m pytest -q tests/test_scale.py

equation-test: setup
	$(BIN)/python -m pytest -q tests/test_equation.py

signoff:
	signoff run signoff/eclink.toml

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

bench: setup extract
	$(BIN)/python scripts/bench.py --corner $(CORNER) -j $(JOBS) --cells $(shell echo $(CELLS) | tr ' ' ',')

bench-liberty: setup
	$(BIN)/python scripts/bench_liberty.py

# Read and write back every Liberty file of the installed kits, beside OpenSTA
kit-liberty: setup
	$(BIN)/python scripts/kit_liberty.py

clean:
	rm -rf build
