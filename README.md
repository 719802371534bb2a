# ledgelowpass

ledgelowpass is a second-order Butterworth low-pass hard macro with a 4 kHz
cutoff for the baseband of an always-on wake-up receiver. It runs from 0.45 to
0.55 V, draws about 270 nA and is built on IHP SG13G2. Two bulk-driven current
conveyors (CCII+) with rppd resistors and trimmed cap_cmim banks form the
filter, and a third conveyor buffers the output into 2 pF. A 5-bit code sets
the cutoff in production.

The filter conveyors and the trim bank are drawn in Magic and signed off
extracted. The buffer and the bias cell stay schematic. The Verilog-A model,
the trim register and the datasheet are still to be built, and are listed in
[signoff/pending](signoff/pending) with the one row that is missed (noise at
the slow corner).

## Block diagram

```
              VDD   VCM   IBIAS                     TRIM[4:0]
               |     |      |                           |
          +----+-----+------+----+              +-------+-------+
          |         bias         |  VBN to      |   trim_array  |
          |  VCM, VBN            |  every       | C1 on A,      |
          +----------------------+  conveyor    | C2 = 2 C1 on B|
                                                +---+-------+---+
  IN --[ R1 ]-- X1 [CCII1] Z1 --------------------- A       |
                     Y1 <-------------------------------- B-+
           A --[ R2 ]-- X2 [CCII2] Z2 ------------------- B
                          Y2 = VCM
                                         B --> Y3 [buffer] X3 = OUT (2 pF)
                                                 Z3 joined to XD3
```

CCII1 holds X1 at the output node B, so R1 carries (IN - B)/R1, and Z1 draws
that current from node A. CCII2 holds X2 at VCM, so R2 carries A/R2 (from
VCM), and Z2 draws it from node B. With node voltages taken from VCM,

    H(s) = 1 / (1 + s R1 C2 + s^2 R1 R2 C1 C2)

R1 and R2 are 15 and 14 equal rppd units of 341 kohm. C2 is two copies of the
C1 sub-bank, and all three sub-banks take the same code, so the code moves the
cutoff and leaves Q alone.

Each conveyor is a non-tailed PMOS pair driven at its wells (M1 on Y, M2 on
X), an NMOS mirror, a class-A PMOS (M3) whose well is X, and a Z copy (M4)
in the same well. The pair's gate bias comes from a scaled-down replica of
M1 inside the cell, whose well also sits on Y, so the pair current holds as
the input moves. The bias cell provides VBN from the 10 nA reference and VCM
from two PMOS diodes whose W/L differ sixteen-fold.

Every bulk-driven well sits near VCM while the sources sit at VDD, so each
source junction is forward-biased and leaks into its well. The leakage into
the wells that follow node B flows through R1 and costs gain and linearity at
70 C. VCM therefore sits about 40 mV above VDD/2 at 27 C (37 mV at ss and
0 C, 61 mV at ff and 70 C), which cuts that leakage about threefold, and the
devices in those wells are kept narrow.

## Ports

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 0.45 to 0.55 V |
| IN | input | centred on VCM, 150 mVpp full scale, DC-coupled |
| OUT | output | follows IN in the passband, drives 2 pF |
| VCM | output | about VDD/2 + 40 mV, for the stage that drives IN, no load |
| IBIAS | input | 10 nA into the pin |
| TRIM4 to TRIM0 | input | 0 or VDDD (1.08 to 1.32 V) |

TRIM sets the bank to 30 + code units of 8.87 um square in each sub-bank.
Code 14 centres the typical corner and is the reset code of the trim
register.

## Trim register

trim_reg (rtl/trim_reg.sv) is a separate SystemVerilog block at VDDD beside
the macro, and drives TRIM. It shifts five bits in on SDI at each rising CLK,
MSB first, and shows the last bit of the shift register on SDO. A rising CLK
edge with LATCH high copies the five bits already held to TRIM and does not
shift, so a load takes six rising edges. RST_N (active low, asynchronous)
clears the shift register and loads the reset code into TRIM. It must stay
low until both VDD and VDDD are up.

| port | direction | function |
|---|---|---|
| SDI, CLK | input | serial data, shifted in at each rising CLK, MSB first |
| LATCH | input | high at a rising CLK: TRIM takes the bits held, nothing shifts |
| RST_N | input | active low, asynchronous: shift register cleared, TRIM at the reset code |
| SDO | output | last bit of the shift register, for read-back |
| TRIM[4:0] | output | to the macro, at VDDD |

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

## Results

Figures come from `signoff sim signoff/ledgelowpass.toml BENCH` on this
revision, with the filter conveyors and the bank extracted from their layouts
and the buffer and bias cell from their schematics. The corners are typical
(tt, 0.5 V, 27 C), slow (ss, 0.45 V, 0 C, resistors and capacitors wcs) and
fast (ff, 0.55 V, 70 C, bcs). The trim code is the reset code 14, except in
the cutoff rows, where the trim bench picks a code for each corner at 27 C and
0.5 V on transistors.

| row | limit | bench | typical | slow | fast |
|---|---|---|---|---|---|
| cutoff after trim, 0.45 to 0.55 V, 0 to 70 C | within 7 % | trim | -0.9 to +3.5 % | -6.2 to +2.3 % | -0.9 to +2.8 % |
| cutoff after trim, 16 mismatch samples | within 7 % | trim | -3.6 to +3.6 % | | |
| cutoff at 0.4 V, 27 C (stretch) | within 10 % | trim | -3.1 % | -21.9 % (missed) | +1.0 % |
| cutoff before trim, 27 C, 0.5 V (reported) | | trim | +0.5 % | -19.3 % | +30.3 % |
| picked code | | trim | 14 | 5 | 29 |
| passband gain at 100 Hz | -0.5 to +0.2 dB | ac | -0.28 dB | -0.27 dB | -0.39 dB |
| supply current | 300 nA at most, typical | top | 285.2 nA | | |
| rejection, 500 Hz over 16 kHz | 22.9 dB at typical, 18 dB at each corner | top | 24.9 dB | 28.1 dB | 22.8 dB |
| input noise, 10 Hz to 4 kHz | 200 uVrms at most | noise | 198.0 uVrms | 208.1 uVrms (missed) | 196.9 uVrms |
| THD, 150 mVpp at 1 kHz | -40 dB at most | thd | -53.8 dB | -46.8 dB | -41.7 dB |
| phase margin, CCII1 | 55 deg at least | loop | 99.3 deg | 96.9 deg | 105.7 deg |
| phase margin, CCII2 | 55 deg at least | loop | 100.7 deg | 98.1 deg | 107.0 deg |
| phase margin, buffer | 55 deg at least | loop | 65.6 deg | 65.7 deg | 67.1 deg |
| class-A headroom (own row) | 20 % at least | swing | 32.1 % | 40.4 % | 20.9 % |
| VCM against its design value (own row) | within 15 mV | bias | -3.5 to +4.1 mV | -2.4 to +0.5 mV | -4.5 to +12.0 mV |
| VCM settled before the tones (own row) | 2 mV at most | top | 0.0 mV | 1.4 mV | 0.0 mV |

The extraction moved few figures. Against the schematic conveyors, the
passband gain at typical moved by 0.2 mdB and the THD at fast by 0.02 dB, and
the extracted bank carries 6 % more capacitance than the schematic at the same
code, which the bank's re-centring to 30 fixed units absorbed. The class-A
headroom is read through a sink reference in the swing bench, because the
extraction renumbers the drawn cells' devices, and reads about 3 points low at
fast.

The drawn cells have configurations of their own, each with one row on the
block alone (figures from `signoff run signoff/CELL.toml`):

| configuration | row | limit | typical | slow | fast |
|---|---|---|---|---|---|
| signoff/ccii.toml | follower gain, Y to X at 10 Hz into R1 | 0.94 to 1.0 | 0.988 | 0.950 | 0.989 |
| signoff/trim_array.toml | capacitance on B against A at the reset code | 1.99 to 2.01 | 2.007 | 2.007 | 2.008 |
| signoff/trim_array.toml | capacitance on A at the reset code (stretch) | | 5.55 pF | 6.07 pF | 5.03 pF |

The crossings of the specification's ranges (slow and cold, fast and slow at
70 C and 0.45 V, and transistors against passives) are run outside CI by
`make crossings`, which writes [doc/crossings.rst](doc/crossings.rst) with
every miss. The design failures met so far, with their causes and fixes, are
in [doc/failures.rst](doc/failures.rst), and the review of the plan is in
[doc/design_review.rst](doc/design_review.rst).

## Datasheet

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

## Running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45,
Magic, KLayout's Python module and the `signoff` command, which is the
project's sign-off tool. Two commands do
all the set-up on a fresh machine:

    .ci/top     # builds the netlists and runs the top bench at typical, printing its figures
    .ci/run     # builds, runs the unit tests, then signoff run on each configuration in signoff/

Both install the distribution packages that they use (make, patch, python3,
git) when they are missing. Once that is done, `make top` and `make test` do
the same two jobs, and `make test` is what CI runs.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list.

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

| folder | content |
|---|---|
| cells | leaf cells as xschem schematics, with the scripts that type them out |
| spice | lpf_core and ledgelowpass, the SPICE levels above the cells |
| layout | Magic scripts of the drawn cells, the rule script and the picture script |
| benches | ngspice testbenches and the trim bench script |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the crossing corners and the script that runs them, outside CI |
| tests | unit tests, their cases and the planted faults |
| doc | design review, design failures, crossings and the pictures of the drawn cells |
