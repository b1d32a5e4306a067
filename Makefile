# madrona-trim build. Every target works from a clean clone; outputs go to build/.
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist clean
all: netlist

netlist: $(NETLISTS)

# xschem writes each leaf as a .subckt with the kit's devices; junction areas come from the kit symbols.
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

clean:
	rm -rf build

.PHONY: test typical
# the project's tests: measurement code and netlisting
test: netlist
	python3 -c 'import pytest, numpy' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check pytest numpy
	python3 -m pytest -q tests

# the main job: the whole modulator at typical, static means and the sine record side by side
typical: netlist
	python3 -c 'import numpy' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check numpy
	signoff sim signoff/madrona.toml static --corner tt >build/typical-static.out 2>&1 & \
	signoff sim signoff/madrona.toml sine --corner tt >build/typical-sine.out 2>&1; s=$$?; \
	wait $$! || s=1; cat build/typical-static.out build/typical-sine.out; exit $$s
