PYTHON ?= .venv/bin/python

.PHONY: all build tables size netlist layout test predict signoff clean

all: build

.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $@

build: netlist layout

# gm/ID tables of the kit's transistors at the corners of the locked specification
tables: build/gmid/index.json

build/gmid/index.json: dampix/gmid.py dampix/templates/tables/sweep.sp.j2 signoff/dampix_cell.limits.toml | $(PYTHON)
	$(PYTHON) -m dampix tables --out build/gmid

size: build/sizing.json

build/sizing.json: build/gmid/index.json spec/dampix_cell.toml dampix/sizing.py dampix/spec.py dampix/equations.py dampix/parasitics.py dampix/cmim.py dampix/templates/tables/terminals.sp.j2 | $(PYTHON)
	$(PYTHON) -m dampix size --out $@

netlist: build/sizing.json
	$(PYTHON) -m dampix netlist

layout: netlist
	$(PYTHON) -m dampix layout

# the sizing's predictions against ngspice on the schematic
predict: build/sizing.json
	$(PYTHON) -m dampix predict

test: $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/dampix_cell.toml

clean:
	rm -rf build
