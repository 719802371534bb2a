PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all netlist layout rules snapshot top test unit signoff crossings logic flow records characteristics datasheet clean

all: netlist

netlist: $(NETLISTS) build/trim_reset.inc build/trim_reg.spice build/trim_reg.v

# xschem writes a top schematic as a commented subcircuit; the sed turns it into a real one
build/%.spice: cells/%.sch | build/.xschem
	HOME=$(CURDIR)/build xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/$*.spice > $@

# trim register: the reset code for the benches and the gate netlist for the top bench
build/trim_reset.inc: rtl/trim_reg.sv benches/trim_reset.py benches/trim.py
	mkdir -p build
	python3 benches/trim_reset.py > $@.tmp
	mv $@.tmp $@

build/trim_reg.json build/trim_reg.v &: rtl/trim_reg.sv synth/trim_reg.tcl
	mkdir -p build
	STDCELL_LIB=$(STDCELL_LIB) NETLIST_JSON=build/trim_reg.json NETLIST_VERILOG=build/trim_reg.v \
	  yosys -q -l build/trim_reg.synth.log -c synth/trim_reg.tcl

build/trim_reg.spice: build/trim_reg.json synth/gate_spice.py
	python3 synth/gate_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice trim_reg > $@.tmp
	mv $@.tmp $@

# cutoff against code from the model's record, for the logic bench
build/logic/cutoff_model.sv: doc/records/cutoff_codes_model.csv benches/cutoff_model.py
	mkdir -p build/logic
	python3 benches/cutoff_model.py $< > $@.tmp
	mv $@.tmp $@

logic:
	python3 benches/logic.py

# trim register through the kit's stock OpenROAD flow, in build/flow
flow:
	python3 flow/flow.py

layout: $(LAYOUTS)

# Magic exits 0 after an error in its script, so the rule checks that the GDS was written
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

rules: layout
	python3 layout/rules.py build/layout/*.gds

# pictures of the drawn cells for the documents
snapshot: $(patsubst build/layout/%.gds,doc/%.png,$(LAYOUTS))

doc/%.png: build/layout/%.gds layout/snapshot.py
	python3 layout/snapshot.py $< $@ 1400

# main job: the whole circuit from power-up at the typical corner
top: netlist layout
	signoff sim signoff/ledgelowpass.toml top --corner typical

test: unit rules signoff

unit: build/trim_reset.inc
	python3 tests/run_unit.py

signoff: netlist layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# each short bench at the crossings of the specification's ranges, outside CI
crossings: netlist layout
	python3 crossings/crossings.py

# cutoff at every code and THD sweeps on the model at each corner, outside CI
records: netlist layout
	python3 records/records.py

# datasheet tables and curves from a signoff run folder, outside CI
RUN ?= build/signoff/ledgelowpass
PLOT_PYTHON := build/plotenv/bin/python3

characteristics:
	python3 doc/characteristics.py $(RUN)

datasheet: characteristics build/plotenv/matplotlib.stamp
	$(PLOT_PYTHON) tests/plots_drawing.py
	$(PLOT_PYTHON) doc/plots.py $(RUN)

# matplotlib goes into a virtual environment of its own, since CI and the other targets never import it
build/plotenv/matplotlib.stamp:
	python3 -m venv build/plotenv
	$(PLOT_PYTHON) -m pip install --quiet matplotlib
	touch $@

build/.xschem:
	mkdir -p build/.xschem build/xschem

clean:
	rm -rf build
