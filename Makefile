PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# xschem writes a top schematic as a commented subcircuit; the sed turns it into a real one
build/%.spice: cells/%.sch | build/.xschem
	HOME=$(CURDIR)/build xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/$*.spice > $@

build/.xschem:
	mkdir -p build/.xschem build/xschem

clean:
	rm -rf build
