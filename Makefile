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
	python3 -m pytest -q tests

# the main job: the whole modulator at typical (static means at -0.25, 0, +0.25 pF, gain, INL, peak swings)
# (the sine record is out of it until its sensor model is fast: see signoff/pending)
typical: netlist
	signoff sim signoff/madrona.toml static --corner tt
