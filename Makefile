# HUSTLE build and test

PYTHON := .venv/bin/python
export PDK_ROOT ?= /opt/pdk
export PYTHONDONTWRITEBYTECODE := 1

CELLS := INV_LV_X1 LS_DCVSL_X1 LS_CM_X1 ISO_AND_X1 BUF_HV_X1 TAP FILL FILL3
BLOCK_THREADS ?= 3
WORKERS ?= $(shell nproc)

.PHONY: all venv gds lef geometry views benches extract block docs equivalence sizing test unit template signoff results pending clean

all: venv gds lef geometry views benches extract block docs

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

gds: venv
	$(PYTHON) -m hustle.build --out build/gds

lef: gds
	$(PYTHON) -m hustle.lef --gds build/gds --out build/lef

# summarise each built layout for comparison with the committed geometry/
geometry: gds
	$(PYTHON) -m hustle.summary --gds build/gds --out build/geometry

# rebuild the committed Liberty, Verilog and CDL views into build/ for comparison
views: venv
	$(PYTHON) -m hustle.liberty --out build/lib
	$(PYTHON) -m hustle.verilog --out build/verilog
	$(PYTHON) -m hustle.cdl --out build/cdl

# write the generated benches into build/ for comparison with the committed ones
benches: venv
	$(PYTHON) -m hustle.benches --out build/benches --record build/record/hustle.record.toml

extract: gds lef
	signoff extract signoff/hustle.toml $(CELLS)

# place and route the block on the cells just built, then merge its GDS
block: gds lef
	mkdir -p build/block
	BLOCK_LEF=build/lef BLOCK_OUT=build/block openroad -exit -no_init -threads $(BLOCK_THREADS) \
		-log build/block/flow.log block/flow.tcl
	BLOCK_LEF=build/lef BLOCK_GDS=build/gds BLOCK_OUT=build/block $(PYTHON) -m block.merge_gds

docs: venv block
	$(PYTHON) -m hustle.docs --out build/doc --block build/block/hustle_block.figures

test: unit template equivalence sizing signoff results pending

unit: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

template: gds
	$(PYTHON) -m hustle.template_check $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

# prove each logic cell's Verilog model against a switch-level model of its schematic
equivalence: venv
	$(PYTHON) -m hustle.equivalence --out build/equivalence

# size the up-shifters by the thesis' sweep, each variant in its own run folder
sizing: venv
	$(PYTHON) -m hustle.sizing --out build/sizing --doc build/doc --workers $(WORKERS)

signoff:
	signoff run signoff/hustle.toml

# build the topology table from the report that signoff run has just written
results: venv
	$(PYTHON) -m hustle.report --report build/signoff/hustle/report.json --out build/results --workers $(WORKERS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
