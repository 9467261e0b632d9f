# eclink build and test

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt_025C_1v80
CELLS := clkinv_4 buf_8 nand3_2 a22oi_1 mux2_4 ebufn_2
JOBS ?= $(shell nproc)
KIT ?= sky130A

# sg13g2_stdcell at its typical corner
SG_KIT := ihp-sg13g2
SG_CORNER := typ_1p20V_25C
SG_CELLS := inv_4 buf_8 nand3_1 a22oi_1 mux2_2 ebufn_2
SG_OUT := build/sg13g2

# Fixed samples that CI rebuilds on their committed grids, never edited after a miss
SAMPLE := clkinv_4 mux2_4 ebufn_2
SG_SAMPLE := inv_4 nand3_1 mux2_2 ebufn_2
SAMPLE_OUT := build/sample

# A sample cell that stands in signoff/pending as brief:cell:NAME misses the bound, so CI writes its miss report
LISTED := $(shell sed -n 's/^brief:cell:\([^ ]*\) .*/\1/p' signoff/pending)
SAMPLE_MISSED := $(filter $(SAMPLE),$(patsubst sky130_fd_sc_hd__%,%,$(LISTED)))
SAMPLE_BUILT := $(filter-out $(SAMPLE_MISSED),$(SAMPLE))
SG_MISSED := $(filter $(SG_SAMPLE),$(patsubst sg13g2_%,%,$(LISTED)))
SG_BUILT := $(filter-out $(SG_MISSED),$(SG_SAMPLE))
comma := ,
list = $(subst $(eval) ,$(comma),$(strip $(1)))

.PHONY: all setup lib lib-sky130 lib-sg13g2 sg13g2-extract sample-sky130 sample-sg13g2 refine-sg13g2 extract char libraries refine test pytest scale-test equation-test signoff pending bench bench-liberty kit-liberty peer peer-setup clean

all: lib

# Install the package and its Python dependencies into a venv
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# Extract and characterise the sample cells of the kit (KIT=sky130A or KIT=ihp-sg13g2), then write the library products
ifeq ($(KIT),$(SG_KIT))
lib: lib-sg13g2
else
lib: lib-sky130
endif

lib-sky130: setup extract char libraries

extract: setup
	@echo "make: $@ started at $$(date +%T)"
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

# sg13g2: all six cells, the sample that CI rebuilds, and the refinement of their grids
sg13g2-extract: setup
	@echo "make: $@ started at $$(date +%T)"
	$(BIN)/eclink extract --kit $(SG_KIT) $(SG_CELLS) -o $(SG_OUT)/extracted

lib-sg13g2: sg13g2-extract
	$(BIN)/eclink char --kit $(SG_KIT) --corner $(SG_CORNER) --netlists $(SG_OUT)/extracted \
		--run-dir $(SG_OUT)/run -o $(SG_OUT)/cells -j $(JOBS)
	$(BIN)/eclink merge $(SG_OUT)/cells/*.lib -o $(SG_OUT)/lib/ecl_sg13g2_typ.lib

# CI's samples: the listed cells into Liberty, the cells that miss into miss reports of their own
sample-sky130: setup extract
	@echo "make: $@ started at $$(date +%T)"
	rm -rf $(SAMPLE_OUT)
	$(BIN)/eclink char --corner $(CORNER) --cells $(call list,$(SAMPLE_BUILT)) \
		--run-dir $(SAMPLE_OUT)/run -o $(SAMPLE_OUT)/cells -j $(JOBS)
ifneq ($(SAMPLE_MISSED),)
	$(BIN)/eclink char --corner $(CORNER) --cells $(call list,$(SAMPLE_MISSED)) --misses \
		--run-dir $(SAMPLE_OUT)/run -o $(SAMPLE_OUT)/misses -j $(JOBS)
endif
	$(BIN)/eclink merge $(SAMPLE_OUT)/cells/*.lib -o $(SAMPLE_OUT)/ecl_tt_sample.lib
	$(BIN)/eclink subset $(SAMPLE_OUT)/ecl_tt_sample.lib --cells clkinv_4,mux2_4 -o $(SAMPLE_OUT)/ecl_tt_sample_subset.lib
	$(BIN)/eclink scale $(SAMPLE_OUT)/ecl_tt_sample.lib --cap 1.05 -o $(SAMPLE_OUT)/ecl_tt_sample_cap105.lib

sample-sg13g2: sg13g2-extract
	@echo "make: $@ started at $$(date +%T)"
	rm -rf $(SG_OUT)/sample $(SG_OUT)/misses
	$(BIN)/eclink char --kit $(SG_KIT) --corner $(SG_CORNER) --netlists $(SG_OUT)/extracted \
		--cells $(call list,$(SG_BUILT)) --run-dir $(SG_OUT)/run -o $(SG_OUT)/sample -j $(JOBS)
ifneq ($(SG_MISSED),)
	$(BIN)/eclink char --kit $(SG_KIT) --corner $(SG_CORNER) --netlists $(SG_OUT)/extracted \
		--cells $(call list,$(SG_MISSED)) --misses --run-dir $(SG_OUT)/run -o $(SG_OUT)/misses -j $(JOBS)
endif
	$(BIN)/eclink merge $(SG_OUT)/sample/*.lib -o $(SG_OUT)/lib/ecl_sg13g2_sample.lib

refine-sg13g2: sg13g2-extract
	$(BIN)/eclink char --kit $(SG_KIT) --corner $(SG_CORNER) --netlists $(SG_OUT)/extracted \
		--run-dir $(SG_OUT)/run -o $(SG_OUT)/cells -j $(JOBS) --refine

# Rebuild the samples, run the tests and the gates on the committed libraries, then judge both
test: extract sg13g2-extract sample-sky130 sample-sg13g2 pytest signoff pending

# Run the test files on every allowed core, each file's tests on one worker
TEST_WORKERS ?= $(shell nproc)

pytest: setup
	@echo "make: $@ started at $$(date +%T)"
	$(BIN)/python -m pytest -q -rA -n $(TEST_WORKERS) --dist loadfile tests

scale-test: setup
	$(BIN)/python -m pytest -q tests/test_scale.py

equation-test: setup
	$(BIN)/python -m pytest -q tests/test_equation.py

signoff:
	@echo "make: $@ started at $$(date +%T)"
	signoff run signoff/eclink.toml
	signoff run signoff/eclink_committed.toml
	signoff run signoff/eclink_sg13g2.toml
	signoff run signoff/eclink_sg13g2_committed.toml

pending:
	@echo "make: $@ started at $$(date +%T)"
	@echo "signoff/pending (open items):"
	@cat signoff/pending

bench: setup extract
	$(BIN)/python scripts/bench.py --corner $(CORNER) -j $(JOBS) --cells $(shell echo $(CELLS) | tr ' ' ',')

bench-liberty: setup
	$(BIN)/python scripts/bench_liberty.py

# Read and write back every Liberty file of the installed kits, beside OpenSTA
kit-liberty: setup
	$(BIN)/python scripts/kit_liberty.py

# CharLib as the peer, in a venv of its own on Debian's shared ngspice
PEER_VENV := .peer-venv
PEER_NGSPICE := /usr/lib/x86_64-linux-gnu/libngspice.so.0
PEER_SAMPLE ?= alternate
PEER_CELLS := $(shell echo $(CELLS) | tr ' ' ',')
KIT_LIBERTY = $${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(CORNER).lib

peer-setup: $(PEER_VENV)/.installed

$(PEER_VENV)/.installed: peer/requirements.txt
	test -e $(PEER_NGSPICE) || (apt-get update -qq && apt-get install -y -qq libngspice0)
	$(PYTHON) -m venv $(PEER_VENV)
	$(PEER_VENV)/bin/pip install --quiet -r peer/requirements.txt
	touch $@

peer: setup extract peer-setup
	$(BIN)/python scripts/peer_config.py --corner $(CORNER) --cells $(PEER_CELLS) --sample $(PEER_SAMPLE)
	NGSPICE_LIBRARY_PATH=$(PEER_NGSPICE) $(BIN)/python scripts/peer_bench.py --peer-python $(PEER_VENV)/bin/python \
		--corner $(CORNER) --cells $(PEER_CELLS) -j $(JOBS)
	$(BIN)/python scripts/peer_map.py --corner $(CORNER) build/peer/charlib/*/charlib_*.lib -o build/peer/charlib_tt.lib
	$(BIN)/python scripts/peer_map.py --cut lib/ecl_tt.lib build/peer/charlib_tt.lib -o build/peer/eclink_cut.lib
	$(BIN)/eclink subset $(KIT_LIBERTY) --cells $(PEER_CELLS) -o build/peer/kit_tt.lib
	$(BIN)/python scripts/peer_map.py --cut build/peer/kit_tt.lib build/peer/charlib_tt.lib -o build/peer/kit_cut.lib
	$(BIN)/eclink diff build/peer/charlib_tt.lib build/peer/eclink_cut.lib --hist --png build/peer/charlib_vs_eclink.png \
		| tee build/peer/charlib_vs_eclink.txt
	$(BIN)/eclink diff build/peer/charlib_tt.lib build/peer/kit_cut.lib --hist --png build/peer/charlib_vs_kit.png \
		| tee build/peer/charlib_vs_kit.txt

clean:
	rm -rf build
