PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := pfd cp lpf bias v2i ring_core restorer div2 div678 outbuf
SCHEMATICS := $(wildcard $(LEAVES:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all netlist test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; they are restored so that decks can include the file
build/netlist/%.spice: xschem/%.sch | build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice

build/netlist:
	mkdir -p $@ $(HOME)/.xschem

# the model, the measurement code and the test tools, from pyproject.toml
build/python.stamp: pyproject.toml | build/netlist
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

test: netlist build/python.stamp
	$(PYTHON) -m pytest -q tests

signoff: netlist build/python.stamp
	signoff run signoff/berylpll.toml

clean:
	rm -rf build
