# ledgelowpass

ledgelowpass is a second-order Butterworth low-pass hard macro with a 4 kHz
cutoff for the baseband of an always-on wake-up receiver. It runs from 0.45 to
0.55 V, draws about 295 nA and is built on IHP SG13G2. Two bulk-driven current
conveyors (CCII+) with rppd resistors and trimmed cap_cmim banks form the
filter, and a third conveyor buffers the output into 2 pF. A 5-bit code, held
in a small serial register beside the macro (trim_reg), sets the cutoff in
production. The code is picked on a Verilog-A model of the filter and checked
on transistors.

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the design, the
pins, the operating conditions, the electrical characteristics over the
corners, the trim procedure and the register.

## Status

The filter conveyors (ccii) and the trim bank (trim_array) are drawn in Magic
and every bench simulates their extraction. The buffer and the bias cell stay
schematic, with estimated wire and well loads. trim_reg goes through the kit's
stock OpenROAD flow, and its gate netlist drives TRIM in the whole-circuit
bench from power-up.

Every row of the specification is measured in CI. The figures here and in the
datasheet come from `signoff run signoff/ledgelowpass.toml` on this revision.
One binding row is missed
and stands in [signoff/pending](signoff/pending) with its best figure: input
noise at the slow corner, 201.5 uVrms against 200 uVrms (noise bench,
extracted conveyors and bank, reset code). Eight recorded attempts and the
analysis are in [doc/failures.rst](doc/failures.rst). The stretch row at
0.4 V misses at the slow corner (-22.2 %), where the code picked at
0.5 V leaves the cutoff low.

| document | content |
|---|---|
| [doc/datasheet.rst](doc/datasheet.rst) | the datasheet, with the generated characteristics table and curves |
| [doc/records.rst](doc/records.rst) | records too long for CI, on the model: cutoff at every code, THD against amplitude and frequency |
| [doc/crossings.rst](doc/crossings.rst) | each short bench at the crossings of the specification's ranges, outside CI |
| [doc/design_review.rst](doc/design_review.rst) | the review of the plan, with the run that covers each finding |
| [doc/failures.rst](doc/failures.rst) | design failures with their causes and fixes, and the open ones |

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the
machine, which the project needs and does not contain. `signoff run` on each
configuration in signoff/ runs the benches at the typical, slow and fast
corners, holds each figure to the specification's locked limits
(signoff/ledgelowpass.limits.toml, a copy of the lock) and ends with its
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

| configuration | kind | content |
|---|---|---|
| signoff/ledgelowpass.toml | models | every locked row and the project's own rows, on the whole circuit, the model, the register and its flow, with the planted faults |
| signoff/ccii.toml | analog | the drawn filter conveyor: DRC, LVS and its follower gain, extracted |
| signoff/trim_array.toml | analog | the drawn trim bank: DRC, LVS and its capacitance ratio, extracted |

The planted faults are patches under tests/faults, each applied to a copy by
signoff and caught by the row named beside it in its configuration:
replica_well_on_vdd (buffer schematic, supply current), z_copy_wider (drawn
conveyor, moves the model's fitted Z gain and pick, caught by the typical
function row), ccii_y_well_on_vdd (drawn conveyor, LVS), tie_row_far (drawn
bank, the rule script) and trim_reg_latch_shifts (RTL, the logic bench).

## Running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45,
Magic, KLayout and its Python module, OpenVAF, Icarus Verilog, Yosys with
read_slang, OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME`, and the
`signoff` command. Python scripts import numpy (the model's fits) and the
klayout module. Two commands do all the set-up on a fresh machine:

    .ci/top     # builds the netlists and runs the top bench at typical, printing its figures
    .ci/run     # builds, runs the unit tests, then signoff run on each configuration in signoff/

Both install the packages that they use (make, patch, python3, git and
Icarus Verilog from the distribution, numpy and klayout for Python) when they
are missing. Once that is done, `make top` and `make test` do
the same two jobs, and `make test` is what CI runs.

`make netlist` turns the xschem cells into SPICE under build/. The
schematics are typed out by scripts beside them: cells/ccii.py writes ccii
and ccii_buffer, cells/bias.py writes bias and cells/trim_array.py writes
trim_array, with cells/schematic.py drawing the symbols and wires.
spice/lpf_core.spice is typed out by spice/lpf_core.py, and
spice/ledgelowpass.spice is hand-written.

`make layout` runs layout/ccii.tcl and layout/trim_array.tcl in Magic and
writes their .mag and GDS files under build/layout. `make rules` measures two
of the kit's rules on every written GDS with layout/rules.py: every N+ area
outside a well within 20 um of a substrate tie (LU.b), and the space beside a
wide line on Metal1 to Metal5 and TopMetal2. `make snapshot` draws the
pictures doc/ccii.png and doc/trim_array.png.

### Trim register

The reset code is defined once, as RESET_CODE in rtl/trim_reg.sv. `make
netlist` derives from the same RTL what the SPICE benches use:
build/trim_reset.inc (the reset code as `.param reset_code`, written by
benches/trim_reset.py) and build/trim_reg.spice (the gate netlist, synthesised
by Yosys with synth/trim_reg.tcl to the kit's sg13g2 cells and written as a
subcircuit by synth/gate_spice.py). benches/trim.py reads the reset code from
the RTL too. The top bench runs the gate netlist at VDDD from power-up, while
the other benches drive TRIM from kit inverters.

`make logic` runs the logic bench in Icarus (benches/logic.py) on the RTL and
on the gate netlist (build/trim_reg.v with the kit's Verilog cell models): a
self-checking bench around the model's cutoff against code, which is generated
from doc/records/cutoff_codes_model.csv into build/logic, and a reset test
that counts unknown and floating outputs. The bench fails while that record is
missing. `make flow` runs the kit's stock OpenROAD flow on trim_reg in
build/flow (flow/flow.py, with flow/trim_reg for its configuration and
constraints) and prints the routing and DRC violations and the worst slack at
the slow and fast corners with a 5 % derate. Its DRC leaves out the kit
deck's global density rules, which hold for a whole chip after its fill.
These targets need Icarus Verilog, Yosys with read_slang, OpenROAD, KLayout
and OpenROAD-flow-scripts at `$FLOW_HOME` with its ihp-sg13g2 platform, which
.ci/setup checks.

### Datasheet, records and crossings

[doc/datasheet.rst](doc/datasheet.rst) is the datasheet. Its electrical
characteristics (doc/characteristics.rst) are written by doc/characteristics.py
from the spec tables that a signoff run leaves in its folder, and its curves
(doc/figures.rst and the PNG files beside it in doc/) by doc/plots.py from the
same run and from the model's records in doc/records. After a run, `make
characteristics` renews the table and `make datasheet` renews the table and
the curves. Both read build/signoff/ledgelowpass unless RUN names other run
folders, for example `make datasheet RUN=build/signoff/datasheet`.

The plot script imports matplotlib. `make datasheet` installs the Python
package matplotlib into a virtual environment of its own (build/plotenv), so
nothing else needs it. The target fails, naming the file, while a model record
(doc/records/thd_model.csv or doc/records/cutoff_codes_model.csv) is missing.

`make records` writes the model's records in doc/records (records/records.py,
outside CI), and `make crossings` runs each short bench at the crossings and
writes doc/crossings.rst.

| folder | content |
|---|---|
| cells | leaf cells as xschem schematics, with the scripts that type them out |
| spice | lpf_core and ledgelowpass, the SPICE levels above the cells |
| layout | Magic scripts of the drawn cells, the rule script and the picture script |
| model | the Verilog-A conveyor model |
| rtl | trim_reg in SystemVerilog |
| synth | the Yosys script and the writer of the gate netlist as SPICE |
| flow | the stock OpenROAD flow's configuration for trim_reg and the script that runs it |
| benches | ngspice testbenches, the trim, model and logic bench scripts and the Icarus benches |
| signoff | the sign-off configurations, the locked limits and the pending list |
| records | the configuration and script of the model's records, outside CI |
| crossings | the crossing corners and the script that runs them, outside CI |
| tests | unit tests, their cases and the planted faults |
| doc | datasheet, records, design review, design failures, crossings, their generators and pictures |
