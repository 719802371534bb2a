# ledgelowpass

ledgelowpass is a second-order Butterworth low-pass analog hard macro with a
4 kHz cutoff, built on IHP SG13G2 for the baseband of an always-on wake-up
receiver. It runs from 0.45 to 0.55 V and draws about 298 nA. Two bulk-driven
current conveyors (CCII+) with rppd resistors and trimmed cap_cmim banks form
the filter, a third conveyor buffers the output into 2 pF, and a 5-bit code
held in a serial register beside the macro (trim_reg) sets the cutoff in
production.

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

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the design, the
pins, the operating conditions, the electrical characteristics, the trim
procedure and the register.

## Results

The part ships trimmed. The code is picked on a Verilog-A model of the filter
at 27 C and 0.5 V for each corner's process (typical 11, slow 3, fast 23), and
the cutoff, passband, noise and THD rows are taken at that code. The function
rows, the untrimmed spread and the benches that hold TRIM at its power-up
value use the reset code 11. The filter conveyors (ccii) and the trim bank
(trim_array) are simulated from their extracted layouts, and the buffer and
the bias cell from their schematics.

Every figure below comes from `signoff run signoff/ledgelowpass.toml` on
revision d13f6c2, which ended SIGNOFF OPEN. The worst figure is the one
nearest its limit over every corner, supply, temperature and sample of the
row, and for the reported row the one furthest from 0 %. The corners are
typical (tt, 0.5 V, 27 C), slow (ss, 0.45 V, 0 C) and fast (ff, 0.55 V,
70 C).

| row | limit | worst | where | code | bench of run d13f6c2 |
|---|---|---|---|---|---|
| cutoff | -7 to 7 % | 2.96 % | typical, 0.55 V, 70 C | 11, picked | trim |
| cutoff_mismatch | -7 to 7 % | -6.11 % | slow, 0.45 V, 0 C, sample 15 of 16 | 3, picked | trim |
| cutoff_sigma (own row) | at most 1.0 % | **1.68 %**, pending | slow, 16 samples | 3, picked | trim |
| cutoff_0v4 (stretch) | -10 to 10 % | -9.75 % | slow, 0.4 V, 27 C | 3, picked | trim |
| passband | -0.5 to 0.2 dB | -0.388 dB | fast | 23, picked | ac |
| passband_range (own row) | -0.5 to 0.2 dB | **-0.539 dB**, pending | slow, 0.55 V, 70 C | 3, picked | ac |
| supply_current | at most 300 nA | 298.4 nA | typical | 11, reset | top |
| noise | at most 200 uVrms | 196.8 uVrms | fast | 23, picked | noise |
| noise_range (own row) | at most 200 uVrms | **211.6 uVrms**, pending | slow, 0.45 V, 70 C | 3, picked | noise |
| thd | at most -40 dB | -42.15 dB | fast | 23, picked | thd |
| thd_4k (own row) | at most -40 dB | **-31.60 dB**, pending | fast | 23, picked | thd |
| thd_cm_low (own row) | at most -40 dB | **-38.66 dB**, pending | fast, 20 mV under VCM | 23, picked | thd |
| thd_cm_high (own row) | at most -40 dB | -40.17 dB | slow, 20 mV over VCM | 3, picked | thd |
| thd_range (own row) | at most -40 dB | **-39.02 dB**, pending | slow, 0.45 V, 70 C | 3, picked | thd |
| thd_cm_low_range (own row) | at most -40 dB | **-37.81 dB**, pending | slow, 0.55 V, 70 C | 3, picked | thd |
| thd_cm_high_range (own row) | at most -40 dB | **-30.80 dB**, pending | slow, 0.45 V, 70 C | 3, picked | thd |
| pm_ccii1 | at least 55 deg | withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin | none | 11, reset | loop |
| pm_ccii2 | at least 55 deg | withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin | none | 11, reset | loop |
| pm_buffer | at least 55 deg | 62.6 deg | slow | 11, reset | loop |
| model_agreement | -3 to 3 % | -0.236 % | fast | 24, picked at the corner's own point | model |
| function_typical | at least 22.9 dB | 23.61 dB | typical | 11, reset | top |
| function | at least 18 dB | 21.37 dB | fast | 11, reset | top |
| logic_bench | at most 0 failures | 0 | RTL and gate netlist | loads of 0, 31, the reset code and random codes | logic |
| logic_reset | at most 0 unknowns | 0 | RTL and gate netlist | reset code | logic |
| flow_routed | at most 0 violations | 0 | routed trim_reg | none | flow |
| flow_slack_slow | at least 0 ns | 1.075 ns | slow flow corner, 5 % derate | none | flow |
| flow_slack_fast | at least 0 ns | 0.167 ns | fast flow corner, 5 % derate | none | flow |
| untrimmed_cutoff (stretch) | reported | 24.43 % (-17.46 % at slow) | fast, 0.5 V, 27 C | 11, reset | trim |

Cutoff under mismatch holds 7 % at every corner, and without mismatch the
trimmed cutoff stays within -1.98 to +2.96 % at every supply and temperature.
The samples spread with a sigma of 1.35 to 1.68 %, so the project's own
cutoff_sigma row (at most 1.0 % at every corner) stands on the pending list
([signoff/pending](signoff/pending)). Each filter conveyor's Z copy moves the
cutoff one to one, and the area that would bring the spread to 1.0 % costs
THD at the fast corner in the first conveyor; doc/failures.rst gives the
shares of the spread, the causes of the drift, the attempts and that
analysis.

THD at 1 kHz holds at the three corners. The project's own THD rows at 4 kHz,
at the low end of the input common-mode range (20 mV under VCM) and at 70 C
toward either end of the supply are pending with the figures above. The
band edge is set by the replica lag of CCII1 and the buffer, and a buffer
fast enough costs noise or current that the other rows do not leave. At
70 C node B has about 185 mV of room between well leakage and drain
headroom, less than the signal and its common-mode range need, and VCM's
VDD/2 law does not centre it at both supplies. doc/failures.rst gives the
splits, the attempts and the analysis.

The passband holds at the three corners and at every supply and temperature
of the fast corner, but the project's own passband_range row misses at the
slow process, 0.55 V and 70 C (-0.539 dB), where the forward-biased source
junctions in the wells on node B and X1 draw about 0.3 nA through R1. It is
pending; doc/failures.rst gives the split and three attempts that cost
phase margin or noise elsewhere.

Outside CI, `make crossings` (doc/crossings.rst, revision ee8cb75) runs each
short bench where 70 C meets 0.45 V, 0 C meets 0.55 V, or worst-case
passives meet ff. The trimmed cutoff holds -1.98 to +3.40 % at every
crossing. THD at 1 kHz misses only at ss, 70 C and 0.45 V (-39.02 dB), and
noise reaches 211.6 uVrms there, 210.5 uVrms at ff with wcs passives
(215.1 uVrms with them at 0.45 V and 70 C) and 201.7 uVrms at ff, 70 C and
0.45 V, all at the picked codes. Noise also fails at 70 C with typical
transistors at 0.45 and 0.5 V and with slow transistors at every supply,
and with slow transistors at 0.45 V and 27 C. These cases are not mended.
The project's own noise_range row holds the noise bench at every supply and
temperature of each corner and is pending with the figure above;
doc/failures.rst lists the cases.

## Running

    .ci/top     # builds the netlists and runs the top bench at typical, printing its figures
    .ci/run     # builds, runs the unit tests, then signoff run on each configuration in signoff/

Both install the packages that they use (make, patch, python3, git and
Icarus Verilog from the distribution, numpy and klayout for Python) when they
are missing. Once that is done, `make top` and `make test` do the same two
jobs. CI runs `.ci/run`, which starts from `make clean` and runs `.ci/top`
before `make test`, so a green CI means that both commands work on a fresh
clone.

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

## Reference

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45,
Magic, KLayout and its Python module, OpenVAF, Icarus Verilog, Yosys with
read_slang, OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME` with its
ihp-sg13g2 platform, and the `signoff` command. Python scripts import numpy
and the klayout module.

| target | what it does |
|---|---|
| `make netlist` | xschem cells (cells/*.sch) to SPICE under build/, the reset code as build/trim_reset.inc and trim_reg's gate netlist as build/trim_reg.spice |
| `make layout` | the Magic scripts of the drawn cells, .mag and GDS under build/layout |
| `make rules` | layout/rules.py on every GDS: N+ within 20 um of a substrate tie (LU.b) and the space beside wide lines |
| `make snapshot` | the pictures doc/ccii.png and doc/trim_array.png |
| `make logic` | the logic bench in Icarus on the RTL and on the gate netlist |
| `make flow` | the kit's stock OpenROAD flow on trim_reg in build/flow, with its violations and slack |
| `make characteristics` | doc/characteristics.rst from the run folders in `RUN` (build/signoff/ledgelowpass by default) |
| `make datasheet` | the table and the curves (doc/figures.rst and its PNG files), with matplotlib in a virtual environment of its own (build/plotenv) |
| `make records` | the model's records in doc/records, outside CI |
| `make crossings` | each short bench at the crossings of the specification's ranges, written to doc/crossings.rst, outside CI |

The schematics (cells/*.sch), spice/lpf_core.spice and
spice/ledgelowpass.spice are kept by hand. The reset code is defined once, as
RESET_CODE in rtl/trim_reg.sv, and every bench reads it from there. The top
bench drives TRIM from trim_reg's gate netlist at VDDD from power-up, and the
other benches drive TRIM from kit inverters. The ac, noise and thd benches run
the production pick through benches/trimmed.py and then their decks at the
picked code, and print the code in their logs. `make datasheet` fails, naming
the file, while a model record, a bench's log or one of its lines is missing.

| document | content |
|---|---|
| [doc/datasheet.rst](doc/datasheet.rst) | the datasheet, with the generated characteristics table and curves |
| [doc/records.rst](doc/records.rst) | records too long for CI, on the model: cutoff at every code, THD against amplitude and frequency |
| [doc/crossings.rst](doc/crossings.rst) | each short bench at the crossings of the specification's ranges, outside CI |
| [doc/design_review.rst](doc/design_review.rst) | the reviews of the plan, with the run that covers each finding |
| [doc/failures.rst](doc/failures.rst) | design failures with their causes and fixes, and the open ones |

| folder | content |
|---|---|
| cells | leaf cells as xschem schematics |
| spice | lpf_core and ledgelowpass, the SPICE levels above the cells |
| layout | Magic scripts of the drawn cells, the rule script and the picture script |
| model | the Verilog-A conveyor model and the model filter's script (filter_model.py) |
| rtl | trim_reg in SystemVerilog |
| synth | the Yosys script and the writer of the gate netlist as SPICE |
| flow | the stock OpenROAD flow's configuration for trim_reg and the script that runs it |
| benches | ngspice testbenches, the trim, trimmed, model and logic bench scripts and the Icarus benches |
| signoff | the sign-off configurations, the locked limits and the pending list |
| records | the configuration and script of the model's records, outside CI |
| crossings | the crossing corners and the script that runs them, outside CI |
| tests | unit tests, their cases and the planted faults |
| doc | datasheet, records, design review, design failures, crossings, their generators and pictures |
