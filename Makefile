PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := pfd cp lpf bias v2i ring_core restorer div2 div678 outbuf
SCHEMATICS := $(wildcard $(LEAVES:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/netlist/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all netlist layout layout-plot test signoff flow crossings loop-transistor model-typical clean

all: netlist

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; they are restored so that decks can include the file
build/netlist/%.spice: xschem/%.sch | build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice

# the ring core's stage and bank sheets are netlisted into its file
build/netlist/ring_core.spice: $(wildcard xschem/ring_core_*.sch xschem/ring_core_*.sym)

build/netlist:
	mkdir -p $@ $(HOME)/.xschem

# the model, the measurement code and the test tools, from pyproject.toml
build/python.stamp: pyproject.toml | build/netlist
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# the drawn ring core; Magic exits 0 even when the script stops half way, so the GDS is removed first and checked
layout: build/layout/ring_core.gds

build/layout/ring_core.gds: layout/ring_core.tcl
	mkdir -p build/layout
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/ring_core.tcl < /dev/null > build/layout/ring_core.log 2>&1
	test -s $@ || { tail -20 build/layout/ring_core.log; exit 1; }

# the picture in doc/plots, drawn with the klayout module of $(PYTHON_EXE)
layout-plot: layout
	$(PYTHON_EXE) tools/plot_layout.py

test: netlist layout build/python.stamp
	$(PYTHON) -m pytest -q tests

signoff: netlist layout build/python.stamp
	status=0; for config in signoff/berylpll.toml signoff/ring_core.toml; do signoff run $$config || status=1; done; exit $$status

# berylpll_ctrl through the kit's OpenROAD flow into build/flow, with its route and slack figures
flow:
	flow/run.sh

# the logic bench's parameter file, from the model bench at the typical corner on a clean worktree
model-typical: netlist layout build/python.stamp
	signoff sim signoff/berylpll.toml model --corner tt_27c_1v80 --out build/model-typical
	$(PYTHON) tools/model_typical.py build/model-typical/spec/model/tt_27c_1v80

# corner crossings, run once outside CI
CROSSINGS := ss_m40c_1v71,ff_125c_1v71,ss_125c_1v71_rc_low,ff_m40c_1v89_rc_high
CROSSING_BENCHES ?= bias v2i pfd cp lpf div div_fmax outbuf ring
CROSSINGS_OUT ?= build/crossings
CROSSINGS_JOBS ?= 1

crossings: netlist build/python.stamp
	status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim doc/crossings/crossings.toml $$bench --corner $(CROSSINGS) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/$$bench || status=1; \
	done; exit $$status

# the whole transistor loop for 3.5 us at each corner, 30 to 50 min of one core apiece, run once outside CI
# with the corners side by side; its bench is written into build/ so that signoff run never takes it
LOOP_CORNERS ?= tt_27c_1v80,ss_125c_1v71,ff_m40c_1v89
LOOP_JOBS ?= 3
LOOP_OUT ?= build/loop-transistor

loop-transistor: netlist build/python.stamp
	mkdir -p $(LOOP_OUT)
	printf '%s\n' 'include = "signoff/berylpll.toml"' '' '[[bench]]' 'name = "loop_transistor"' \
	  'command = "python3 -m berylpll.characterise loop --whole"' \
	  'cell = [$(foreach leaf,$(LEAVES),"$(leaf)",)]' 'minutes = 120' > $(LOOP_OUT)/loop.toml
	signoff sim $(LOOP_OUT)/loop.toml loop_transistor --corner $(LOOP_CORNERS) \
	  --out $(LOOP_OUT)/runs -j $(LOOP_JOBS) > $(LOOP_OUT)/loop.txt 2>&1; status=$$?; cat $(LOOP_OUT)/loop.txt; exit $$status

clean:
	rm -rf build
