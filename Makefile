# HUSTLE build and test

PYTHON := .venv/bin/python
export PDK_ROOT ?= /opt/pdk
export PYTHONDONTWRITEBYTECODE := 1

CELLS := INV_LV_X1 LS_DCVSL_X1 BUF_HV_X1 TAP FILL FILL3

.PHONY: all venv gds lef geometry views extract docs test unit template signoff pending clean

all: venv gds lef geometry views extract docs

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

extract: gds lef
	signoff extract signoff/hustle.toml $(CELLS)

docs: venv
	$(PYTHON) -m hustle.docs --out build/doc

test: unit template signoff pending

unit: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

template: gds
	$(PYTHON) -m hustle.template_check $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

signoff:
	signoff run signoff/hustle.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
