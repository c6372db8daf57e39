PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
# drawn only as schematics until the ring's layout exists
SCHEMATIC_ONLY := ring ring_stage
LAID_OUT := $(filter-out $(SCHEMATIC_ONLY),$(CELLS))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard pickup/*.py pickup/*/*.py)

.PHONY: all install tools netlist layout signoff rules test clean
.DELETE_ON_ERROR:

all: signoff

install: $(VENV)/ready tools

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tools:
	@for tool in magic xschem netgen ngspice klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is missing; see README.md"; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT must hold sky130A"; exit 1; }

netlist: $(NETLISTS)

# xschem writes a real top-level .subckt only with lvs_netlist set, and needs $HOME/.xschem
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set lvs_netlist 1; set undo_type memory' \
	  -o ../build/netlist -N $*.spice $*.sch
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; exit 1; }

layout: install netlist
	$(PY) -m pickup

signoff: layout
	signoff run signoff/pump.toml

# our own rule decks, on every cell that make layout wrote; a cell without its GDS fails
rules: install
	$(PY) rules/capm.py $(LAID_OUT:%=build/gds/%.gds)

test: install netlist
	$(PY) -m pytest -q -rxX

clean:
	rm -rf build
