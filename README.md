# ledgelowpass

ledgelowpass is a second-order Butterworth low-pass hard macro with a 4 kHz
cutoff for the baseband of an always-on wake-up receiver. It runs from 0.45 to
0.55 V, draws about 270 nA and is built on IHP SG13G2. Two bulk-driven current
conveyors (CCII+) with rppd resistors and trimmed cap_cmim banks form the
filter, and a third conveyor buffers the output into 2 pF. A 5-bit code sets
the cutoff in production.

This revision is a first cut from schematics. The filter does its job at the
typical corner. Several rows of the specification are not met yet, and the
model, the trim register and the layout are still to be built. They are listed
in [signoff/pending](signoff/pending).

## Block diagram

```
              VDD   VCM   IBIAS                     TRIM[4:0]
               |     |      |                           |
          +----+-----+------+----+              +-------+-------+
          |         bias         |  VBN to      |   trim_array  |
          |  VCM = VDD/2, VBN    |  every       | C1 on A,      |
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
from two matched PMOS diodes.

## Ports

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 0.45 to 0.55 V |
| IN | input | centred on VCM, 150 mVpp full scale, DC-coupled |
| OUT | output | follows IN in the passband, drives 2 pF |
| VCM | output | VDD/2 for the stage that drives IN, no load |
| IBIAS | input | 10 nA into the pin |
| TRIM4 to TRIM0 | input | 0 or VDDD (1.08 to 1.32 V) |

TRIM sets the bank to 34 + code units of 8.87 um square in each sub-bank.
Code 12 centres the typical corner and is the reset code.

The trim register (trim_reg, not built yet) shifts five bits in on SDI at each
rising CLK, MSB first, and shows the last bit of the shift register on SDO. A
rising CLK edge with LATCH high copies the five bits already held to TRIM and
does not shift, so a load takes six rising edges. RST_N (active low,
asynchronous) clears the shift register and loads the reset code into TRIM. It
must stay low until both VDD and VDDD are up.

## Results

All figures come from the schematic, with estimated well and wire
capacitances, from `signoff sim signoff/ledgelowpass.toml BENCH --corner
CORNER` on this revision. The corners are typical (tt, 0.5 V, 27 C), slow (ss,
0.45 V, 0 C, resistors and capacitors wcs) and fast (ff, 0.55 V, 70 C, bcs).
The trim code is the reset code 12 throughout.

| row | limit | bench | typical | slow | fast |
|---|---|---|---|---|---|
| supply current | 300 nA at most, typical | top | 269.6 nA | | |
| rejection, 500 Hz over 16 kHz | 22.9 dB at typical, 18 dB at each corner | top | 25.2 dB | 30.7 dB | 20.0 dB |
| passband gain at 100 Hz | -0.5 to +0.2 dB | ac | -0.27 dB | -0.30 dB | -0.77 dB (missed) |
| input noise, 10 Hz to 4 kHz | 200 uVrms at most | noise | 195.0 uVrms | 224.6 uVrms (missed) | 178.4 uVrms |
| THD, 150 mVpp at 1 kHz | -40 dB at most | thd | -46.3 dB | -45.0 dB | -31.9 dB (missed) |
| phase margin, CCII1 | 55 deg at least | loop | 100.0 deg | 102.5 deg | 99.0 deg |
| phase margin, CCII2 | 55 deg at least | loop | 101.6 deg | 103.6 deg | 99.6 deg |
| phase margin, buffer | 55 deg at least | loop | 65.3 deg | 72.0 deg | 58.5 deg |
| cutoff at the reset code, 27 C, 0.5 V | reported | trim | -0.4 % | -17.4 % | +23.9 % |
| class-A headroom (own row) | 20 % at least | swing | 30.0 % | 42.6 % | 20.9 % |
| VCM - VDD/2 over supply and temperature (own row) | within 15 mV | bias | 0.28 mV | 0.88 mV | 0.10 mV |

The cutoff rows need the trim code that the model picks, and the model is not
built. The trim bench therefore applies the reset code and says so in its
output. The design failures met so far, with their causes and fixes, are in
[doc/failures.rst](doc/failures.rst), and the review of the plan is in
[doc/design_review.rst](doc/design_review.rst).

## Running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45 and
the `signoff` command, which is the project's sign-off tool. Two commands do
all the set-up on a fresh machine:

    .ci/top     # builds the netlists and runs the top bench at typical, printing its figures
    .ci/run     # builds, runs the unit tests, then signoff run on each configuration in signoff/

Both install the distribution packages that they use (make, patch, python3,
git) when they are missing. Once that is done, `make top` and `make test` do
the same two jobs, and `make test` is what CI runs.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list.

`make netlist` turns the xschem cells into SPICE under build/. cells/trim_array.sch
is typed out by cells/trim_array.py, and spice/lpf_core.spice by
spice/lpf_core.py. The other cells and spice/ledgelowpass.spice are
hand-written.

| folder | content |
|---|---|
| cells | leaf cells as xschem schematics: ccii, ccii_buffer, bias, trim_array |
| spice | lpf_core and ledgelowpass, the SPICE levels above the cells |
| benches | ngspice testbenches and the trim bench script |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests of the trim measurement, their cases and the planted fault |
| doc | design review and design failures |
