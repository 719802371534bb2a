PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist layout snapshot top test unit signoff clean

all: netlist

netlist: $(NETLISTS) spice/lpf_core.spice

# xschem writes a top schematic as a commented subcircuit; the sed turns it into a real one
build/%.spice: cells/%.sch | build/.xschem
	HOME=$(CURDIR)/build xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/$*.spice > $@

spice/lpf_core.spice: spice/lpf_core.py
	python3 $< > $@

LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(basename $(notdir $(wildcard layout/*.tcl)))))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(LAYOUTS)

# magic exits 0 after an error in its script, so the written GDS is the only sign of success
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/$*.magic.log 2>&1
	test -f $@ || (tail -20 build/$*.magic.log; exit 1)

# pictures of the drawn cells for the documents
snapshot: $(patsubst build/layout/%.gds,doc/%.png,$(LAYOUTS))

doc/%.png: build/layout/%.gds layout/snapshot.py
	python3 layout/snapshot.py $< $@ 1400

cells/trim_array.sch: cells/trim_array.py
	python3 $< > $@

# main job: the whole circuit from power-up at the typical corner
top: netlist
	signoff sim signoff/ledgelowpass.toml top --corner typical

test: unit layout signoff

unit:
	python3 tests/run_unit.py

signoff: netlist layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

build/.xschem:
	mkdir -p build/.xschem build/xschem

clean:
	rm -rf build
