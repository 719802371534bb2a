ledgelowpass datasheet
======================

Description
-----------

ledgelowpass is a second-order Butterworth low-pass filter with a 4 kHz cutoff,
built as an analog hard macro on IHP SG13G2 for the baseband of an always-on
wake-up receiver. It runs from 0.45 to 0.55 V, draws under 300 nA at typical
conditions and has a 5-bit production trim of its cutoff.

The filter is made of two bulk-driven second-generation current conveyors
(CCII+), two rppd resistors and two grounded cap_cmim banks. CCII1 holds the
far end of R1 (its X terminal) at the voltage of the output node B, so R1
carries (IN - B)/R1, and its Z output draws that current from node A. CCII2
holds the far end of R2 at VCM, so R2 carries (A - VCM)/R2, and its Z output
draws that current from node B. With node voltages taken from VCM, the
transfer function from IN to B is

::

    H(s) = 1 / (1 + s R1 C2 + s^2 R1 R2 C1 C2)

    w0 = 1 / sqrt(R1 R2 C1 C2)        Q = sqrt(R2 C1 / (R1 C2))

R1 and R2 are 15 and 14 interleaved rppd units of 341 kohm (5.1 and 4.8 Mohm).
The unequal split cancels the follower lag of CCII1, which would otherwise
raise Q. C1 is one sub-bank of the trim array and C2 is two sub-banks, and all
three take the same code, so the code moves the cutoff and leaves Q alone. A
third conveyor (the buffer) in unity gain copies node B onto OUT and drives
2 pF.

::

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

Each conveyor is a non-tailed PMOS pair driven at its n-wells (M1 at Y, M2 at
X) with an NMOS mirror as its load. A class-A PMOS (M3) in the X well drives X,
and a copy of it (M4) in the same well delivers the Z current. The pair's gate
bias comes from a replica of M1 with about a quarter of its W/L, whose well
also sits on Y, so the pair current holds as the input common mode moves.
The replica sets VBP through a pole of its own, above which the pair current
follows the signal. The buffer's replica therefore runs at 10 nA, twice the
filter conveyors', which keeps its pole above the band. The bias cell derives VBN
for every current sink from the 10 nA reference on IBIAS, and VCM from two
PMOS diodes of unequal size. VCM sits 40.7 mV above VDD/2 at the typical
corner (bias bench of the datasheet run, extracted conveyors and bank).

Every bulk-driven well sits near VCM while the sources sit at VDD, so the
source junctions are forward-biased by about half the supply and leak into the
wells. This leakage grows steeply with temperature and sets the distortion at
the fast corner. The raised VCM and the narrow devices in the wells that follow
node B keep it small. In CCII1's X well, which follows node B too, the charge
that M3 and M4 draw through their gate-to-well capacitance adds distortion as
well, and it bounds their area (98 um2 each).

At 70 C node B has about 185 mV of room, from about 285 mV under VDD, where
the well leakage takes over, to about 100 mV under VDD, where the PMOS drains
of the Z copy into B and of CCII1's class-A stage run out of headroom. A
150 mVpp signal fills most of it, so THD at 70 C depends on where VCM sits
in that room and on the driver's common mode. The stated input range is
20 mV either side of VCM. It holds -40 dB at both ends at the typical and
slow corners, and at the fast corner the low end reads -38.7 dB (thd bench
of the run on revision d13f6c2). At 0.45 V
and 70 C the room does not fit the full range, as the rows below show.

Every transistor of the macro is an sg13_lv device except the trim switches.
These are thick-oxide sg13_hv_nmos devices, because a thin-oxide switch leaks
enough when off at ff and 70 C to leave part of an unused unit connected. The resistors are rppd, chosen for its temperature coefficient
of about +170 ppm/K, and the capacitors are cap_cmim units of 8.87 um square.
The filter conveyors and the trim array are drawn and are simulated from their
extracted layouts. The buffer and the bias cell are simulated from their
schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - Analog supply, 0.45 to 0.55 V
   * - VSS
     - supply
     - Ground
   * - IN
     - input
     - Signal input, DC-coupled, common mode within 20 mV of VCM, 150 mVpp full scale
   * - OUT
     - output
     - Filtered output, follows IN in the passband, drives up to 2 pF
   * - VCM
     - output
     - Filter common mode for the stage that drives IN, to be left unloaded
   * - IBIAS
     - input
     - 10 nA reference current into the pin
   * - TRIM4 to TRIM0
     - input
     - Trim code from trim_reg at VSS or VDDD levels, TRIM4 the most significant bit

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply voltage VDD
     - 0.45
     - 0.5
     - 0.55
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference current into IBIAS
     -
     - 10
     -
     - nA
   * - Trim high level VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Input amplitude
     -
     -
     - 150
     - mVpp
   * - Input common mode against VCM
     - -20
     - 0
     - +20
     - mV
   * - Source resistance at IN
     -
     - 10
     -
     - kohm
   * - Load capacitance at OUT
     -
     -
     - 2
     - pF

The process corners are typical (tt, 0.5 V, 27 C), slow (ss, 0.45 V, 0 C,
worst-case resistors and capacitors) and fast (ff, 0.55 V, 70 C, best-case
resistors and capacitors). Every row below is held at all three unless its
conditions say otherwise.

Electrical characteristics
--------------------------

The part ships trimmed, so the rows of the filter's quality (passband, noise
and THD) and the cutoff rows are measured at the code that the model picks for
each corner, as described under Trim: 11 at typical, 3 at slow and 23 at fast.
The function rows and the untrimmed cutoff describe the part before its first
load and use the reset code 11. The table names the code of each such row as
its bench printed it. THD is also held at 4 kHz, at both ends of the input
common-mode range and at the four ends of supply and temperature at the slow
and fast corners, in rows of the project's own. Of these only the high end
of the common-mode range is met at every corner. The others stand on the
project's pending list with the figures below, because the buffer and CCII1
leave the band edge at -31.6 dB at fast and node B's room at 70 C is
narrower than the signal and its common-mode range (see Description).
The passband is also held at every supply and temperature of the slow and
fast corners, in a row of the project's own, and it fails at one point: the
slow process at 0.55 V and 70 C reads -0.539 dB against the specification's
-0.5 dB, because the forward-biased source junctions in the wells on node B
and X1 draw their current through R1 there. That row stands on the
project's pending list. The noise is likewise held at every supply and
temperature of each corner, in the project's row noise_range, which reads
up to 211.6 uVrms with slow transistors at 0.45 V and 70 C and fails with
fast transistors at 0.45 V and 70 C (201.7 uVrms). Noise also fails at 70 C
with typical transistors at 0.45 and 0.5 V and with slow transistors at
every supply, and with slow transistors at 0.45 V and 27 C. These cases are
not mended, and the row stands on the project's pending list.

Cutoff under mismatch holds the specification's 7 % at every corner, at worst -6.11 % at the slow corner (0.45 V, 0 C, sample 15 of
16), and without mismatch the trimmed cutoff stays within -1.98 to +2.96 % at
every supply and temperature. The spread of the trimmed cutoff, 1.35 to
1.68 % (one sigma of the 16 samples), is above the 1.0 % that the design aims
at, and that row stays on the project's pending list. The stretch row at
0.4 V reads -9.75 % at the slow corner, inside its 10 %. The model row
compares the Verilog-A model filter with the transistor filter at the same
code. The logic and flow rows belong to the trim register and are taken once,
with no analog corner. The table and the transistor curves come from
``signoff run signoff/ledgelowpass.toml`` on revision d13f6c2, which ended
SIGNOFF OPEN.

.. include:: characteristics.rst

Typical curves
--------------

The frequency response and the noise density come from the transistor run
behind the table. The response of each corner at its picked code is drawn
beside the untrimmed spread at the reset code, and the noise density is taken
at the picked code. The THD and cutoff curves come from the Verilog-A model,
with each corner's conveyors fitted at that corner's own supply and
temperature, and the THD panel against frequency marks the transistors of the
same run at 1, 2 and 4 kHz. The model carries the replica's lag, so its THD
rises toward the band edge as the transistors' does. At 4 kHz the thd bench
reads -35.7 dB at typical, -38.1 dB at slow and -31.6 dB at fast on
transistors at the picked code, against -35.0, -37.8 and -31.1 dB on the
model (``make records``), and the two agree within 1.8 dB at every point of
the panel. The specification's THD row is held at 1 kHz only.

.. include:: figures.rst

.. figure:: ccii.png
   :width: 100%

   Filter conveyor (ccii) as drawn by the layout script, pictured from its GDS
   by ``make snapshot``. Source: layout.

.. figure:: trim_array.png
   :width: 60%

   Trim array (trim_array) with its three sub-banks on a common centroid, the
   ring of dummy units and the switches along one edge, pictured from its GDS
   by ``make snapshot``. Source: layout.

Trim
----

Each sub-bank holds 30 fixed units and binary parts of 1, 2, 4, 8 and 16
units, which the code switches to VSS at their bottom plates. The capacitance
of each sub-bank is therefore (30 + code) units and the cutoff scales as
1/(30 + code). One code step moves the cutoff by 3.3 % at code 0 and by 1.7 %
near code 31, and the whole range spans a factor of 2.03.

One code is picked for each process corner, as follows.

1. The cutoff is measured on the Verilog-A model at 27 C and 0.5 V, with the
   model's parameters taken from cell runs at the corner's process.
2. The search starts from the reset code, takes its first guess from the
   bank's law and steps until the cutoff crosses 4 kHz. The closer of the two
   codes around the crossing is kept.
3. A pick of code 0 or 31 is flagged, because the part then sits at the end
   of the range.
4. The code is held over the whole supply and temperature range and checked on
   transistors. The trim bench applies it at every supply (0.45, 0.5 and
   0.55 V) and temperature (0, 27 and 70 C) of the corner for the cutoff row,
   and to 16 mismatch samples at each corner's own supply and temperature for
   the mismatch row.

The part's quality is measured at the picked code (typical 11, slow 3,
fast 23). The ac, noise and thd benches share no results with the trim bench,
so each runs the same pick for its corner and then its deck at that code, and
prints the code that it used. Only the function rows of the whole-circuit
bench and the untrimmed spread use the reset code, because they describe the
part before its first load. The trim bench measures that spread at 27 C and
0.5 V for each corner's process.

The model is characterised afresh for each pick, from runs of the conveyor
cells alone with their real loads at 27 C and 0.5 V. The records of the model
(cutoff at every code, THD against amplitude and frequency) are listed in
Records on the model.

Trim register
-------------

trim_reg is a separate digital block, placed by the digital flow beside the
macro and supplied from VDDD. It holds the trim code and drives TRIM4 to TRIM0
at VDDD levels (1.08 to 1.32 V). It also defines the reset code, which the
benches read from it.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - SDI
     - input
     - Serial data, shifted in at each rising CLK, most significant bit first
   * - CLK
     - input
     - Shift and load clock
   * - LATCH
     - input
     - A rising CLK with LATCH high copies the five bits held in the shift register to TRIM and does not shift
   * - RST_N
     - input
     - Active-low asynchronous reset. Clears the shift register and loads the reset code into TRIM
   * - SDO
     - output
     - Last bit of the shift register, for read-back
   * - TRIM[4:0]
     - output
     - Trim code to the macro's TRIM4 to TRIM0

A load takes six rising CLK edges. The first five, with LATCH low, shift the
code in from SDI with its most significant bit first. The sixth, with LATCH
high, copies the five bits to TRIM without shifting. For code 11 (binary
01011) SDI carries 0, 1, 0, 1 and 1 on the first five edges.

RST_N must be held low until both VDD and VDDD are up. TRIM then holds the
reset code, which centres the typical corner, until the first load.

CLK may run at up to 10 MHz. The block is timed through the kit's stock
OpenROAD flow at its slow and fast corners with a 5 % derate on a 100 ns
period. The flow's DRC runs the kit's deck without its global density rules,
which apply to a whole chip after its fill and not to a block of this size.
