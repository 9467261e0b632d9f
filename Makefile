# eclink build and test

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt_025C_1v80
CELLS := clkinv_4 buf_8 nand3_2 a22oi_1 mux2_4 ebufn_2
JOBS ?= $(shell nproc)

.PHONY: all setup lib extract char refine test pytest signoff pending bench clean

all: lib

# Install the package and its Python dependencies into a venv
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# Extract and characterise the sample cells at tt
lib: setup extract char

extract: setup
	$(BIN)/eclink extract $(CELLS)

char: setup
	$(BIN)/eclink char --corner $(CORNER) -o build/cells -j $(JOBS)

# Developer run: refine the index grids and rewrite grids/
refine: setup extract
	$(BIN)/eclink char --corner $(CORNER) -o build/cells -j $(JOBS) --refine

# Build afresh, then judge what was built
test: lib pytest signoff pending

pytest: setup
	$(BIN)/python -m pytest -q -rA tests

signoff:
	signoff run signoff/eclink.toml

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

bench: setup extract
	$(BIN)/python scripts/bench.py --corner $(CORNER) -j $(JOBS) --cells $(shell echo $(CELLS) | tr ' ' ',')

clean:
	rm -rf build
