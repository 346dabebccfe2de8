# HUSTLE build and test

PYTHON := .venv/bin/python
export PDK_ROOT ?= /opt/pdk
export PYTHONDONTWRITEBYTECODE := 1

CELLS := INV_LV_X1 LS_DCVSL_X1 LS_CM_X1 LS_BOOST_X1 ISO_AND_X1 BUF_HV_X1 TAP FILL FILL3
BLOCK_THREADS ?= 3
WORKERS ?= $(shell nproc)
UNIT_WORKERS ?= 2

.PHONY: all venv gds lef geometry lib views benches extract block docs equivalence sizing test unit template signoff results pending clean

all: venv gds lef geometry extract lib views benches block docs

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

# characterise every logic cell on its extracted netlist at tt and ss
lib: extract
	$(PYTHON) -m hustle.characterize --out build/lib --workers $(WORKERS)

# rebuild the committed Verilog, with the Liberty's delays, and the CDL into build/ for comparison
views: lib
	$(PYTHON) -m hustle.verilog --liberty build/lib/hustle_tt.lib --out build/verilog
	$(PYTHON) -m hustle.cdl --out build/cdl

# write the generated benches into build/ for comparison with the committed ones
benches: venv
	$(PYTHON) -m hustle.benches --out build/benches --record build/record/hustle.record.toml

extract: gds lef
	signoff extract signoff/hustle.toml $(CELLS)

# place and route the block on the cells just built, merge its GDS, extract its wires and time it at each corner
block: gds lef lib
	mkdir -p build/block
	BLOCK_LEF=build/lef BLOCK_OUT=build/block openroad -exit -no_init -threads $(BLOCK_THREADS) \
		-log build/block/flow.log block/flow.tcl
	BLOCK_LEF=build/lef BLOCK_GDS=build/gds BLOCK_OUT=build/block $(PYTHON) -m block.merge_gds
	BLOCK_OUT=build/block openroad -exit -no_init -threads 1 -log build/block/extract.log block/extract.tcl
	BLOCK_OUT=build/block BLOCK_LIB_DIR=build/lib BLOCK_CORNER=tt sta -no_init -exit block/timing.tcl
	BLOCK_OUT=build/block BLOCK_LIB_DIR=build/lib BLOCK_CORNER=ss sta -no_init -exit block/timing.tcl

# write the template and block documents and every cell's datasheet
docs: venv block
	$(PYTHON) -m hustle.docs --out build/doc --block build/block/hustle_block.figures
	$(PYTHON) -m hustle.datasheet --gds build/gds --out build/doc/cells

# Run template first, because it rebuilds build/gds, which the sizing study and signoff run read.
# The unit tests then run beside the sizing study, and each part finishes even when another fails.
test: part-template part-equivalence
	$(MAKE) --no-print-directory --keep-going -j 2 $(PARTS)
	@$(MAKE) --no-print-directory pending

# Label each line with its part, and run the part under bash with pipefail so that the pipe keeps its failure.
# bash's time prints the part's wall time and the CPU time of every process that it waited for.
PARTS := part-unit part-sizing part-signoff part-results
FIRST_PARTS := part-template part-equivalence
.PHONY: $(PARTS) $(FIRST_PARTS)
$(PARTS) $(FIRST_PARTS): SHELL := /bin/bash
$(PARTS) $(FIRST_PARTS): part-%:
	@set -o pipefail; TIMEFORMAT='$* | took %0R s, CPU %0U s user and %0S s system'; \
	time ($(MAKE) --no-print-directory $* 2>&1 | sed -u 's/^/$* | /')
part-equivalence: part-template

# signoff run compares the sizing study's doc/sizing.rst with the one just built, and results reads its report
part-signoff: part-sizing
part-results: part-signoff

# Hand out single tests rather than files, because test_benches.py holds nine tenths of the time.
unit: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider -n $(UNIT_WORKERS) --dist worksteal tests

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
