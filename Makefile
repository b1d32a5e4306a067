SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist layout clean
all: netlist layout

netlist: $(NETLISTS)

# xschem writes each leaf as a .subckt with the kit's devices; junction areas come from the kit symbols.
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# drawn cells: each script places the kit's generators and writes build/layout/CELL.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
MERGED := ota
layout: $(DRAWN:%=build/layout/%.gds) $(MERGED:%=build/extracted/%.merged.spice)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no $@"; exit 1; }

# the simulation netlist of a drawn cell: Magic's extraction (through the cell's own configuration) with
# its parallel fingers merged
build/extracted/%.merged.spice: build/layout/%.gds build/netlist/%.spice layout/merge.py
	@mkdir -p build/extracted
	signoff extract signoff/$*.toml $* >build/extracted/$*.log 2>&1 || { cat build/extracted/$*.log; exit 1; }
	python3 layout/merge.py build/extracted/$*.spice $@

clean:
	rm -rf build

.PHONY: test typical
# the project's tests: measurement code and netlisting
test: netlist setup
	python3 -m pytest -q tests

# python packages of the tests and benches; pydsm (the model's independent check) builds against cblas
.PHONY: setup
setup:
	@python3 -c 'import pytest, numpy, matplotlib' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib
	@python3 -c 'import pydsm' 2>/dev/null || { \
	  test -e /usr/include/x86_64-linux-gnu/cblas.h -o -e /usr/include/cblas.h || \
	    { apt-get update -q >/dev/null && apt-get install -y -q libopenblas-dev >/dev/null; }; \
	  python3 -m pip install --quiet --disable-pip-version-check pydsm; }

# the main job: the whole modulator at typical, the sine record beside the static means, whose three
# points run side by side (four runs in all) so that they print first
typical: netlist layout setup
	signoff sim signoff/madrona.toml sine --corner tt >build/typical-sine.out 2>&1 & sine=$$!; \
	BENCH_WORKERS=3 signoff sim signoff/madrona.toml static --corner tt; s=$$?; \
	echo "waiting for the sine record (about 1200 cycles)"; \
	wait $$sine || s=1; cat build/typical-sine.out; exit $$s

PYTHON_EXE ?= python3
.PHONY: rtl
# the decimator's self-checking bench and reset test under Icarus Verilog
rtl:
	python3 tb/rtl.py

.PHONY: png
# pictures of the drawn cells for the README (committed), from their GDS
png: layout
	$(PYTHON_EXE) layout/png.py ota integ1

.PHONY: crossings
# each block's shortest bench at the crossing corners, outside CI; results in doc/crossings.md
crossings: netlist layout
	python3 benches/crossings.py

.PHONY: cost
# the whole modulator's cost a cycle against the base circuit at tt and ff_cold, then the solver
# settings' effect on the static means at tt; record in doc/cost.md
cost: netlist layout
	python3 benches/cost.py --machine >build/cost.machine
	signoff sim benches/cost.toml cost --corner tt,ff_cold | tee build/cost.out
	signoff sim benches/cost.toml options --corner tt | tee -a build/cost.out
	python3 benches/cost.py --record build/cost.out build/cost.machine doc/cost.md

.PHONY: plots
# the datasheet's plots (committed), from the last `signoff run signoff/madrona.toml`
plots: setup
	python3 doc/plots.py build/signoff/madrona/spec doc/img

.PHONY: sens_trim
# the sensitivity trim on transistors for one die at tt (three readings side by side); record in doc/sens_trim.md
sens_trim: netlist layout setup
	set -o pipefail; signoff sim benches/sens_trim.toml sens_trim_tt --corner tt --out build/sens_trim | tee build/sens_trim.out
	python3 benches/sens_trim_tt.py --record build/sens_trim doc/sens_trim.md

.PHONY: sine_cold
# the sine at ss_cold alone and its record beside the ideal loop's (build/sine_cold.md)
sine_cold: netlist layout setup
	set -o pipefail; signoff sim signoff/madrona.toml sine --corner ss_cold --out build/signoff/sine_cold | tee build/sine_cold.out
	python3 benches/sine_record.py build/signoff/sine_cold/spec/sine/ss_cold build/sine_cold.md
