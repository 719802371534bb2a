Design failures
===============

Each entry gives what failed, the cause found and the fix. Figures come from
the bench named, at the corner named, on the schematic for the entries made
before the conveyors and the bank were drawn, and on their extraction where an
entry says so. Where a figure came from a bench deck rerun by hand with
edited cells, the entry says so.

Mirror diode out of saturation
------------------------------

The first conveyor had a single 10 um by 10 um NMOS diode in its stage-1
mirror. At 16 nA it sat at 66 mV, under four thermal voltages, while the
other side of the mirror (M7) sat at 240 mV. The two sides then copied with
different gains, which gave a 27 mV offset from Y to X and a follower gain of
1.08 at typical. The whole circuit lost 1.5 dB in the passband (ac bench,
typical).

The mirror became a series stack of narrow devices with a low W/L. Four
devices of 5 um by 10 um held the diode at 153 mV at typical but at 82 mV at
ff and 70 C, where the offset came back at 17 mV. Eight devices of 2 um by
10 um held 164 mV there, but the 80 um channel put a pole near the
follower's crossover (see below). The filter mirror is now four devices of
1 um by 10 um and the buffer mirror two of 0.75 um by 10 um, with the same
W/L and a far shorter channel.

Z output resistance
-------------------

With one 2.2 um by 10 um sink and class-A devices of 4 um by 4 um, the Z
output had 61 Mohm and the class-A drains loaded X with the same. Nodes A
and B were then too lossy to hold the DC gain, and the passband gain was
-1.4 dB at typical (ac bench). The current from Z was also 8 % above the
current into X.

Each sink became eight devices in series, with the bias diode stacked the
same way so that the mirror ratios hold. The Z output is 420 Mohm at
typical, 340 Mohm at slow and 500 Mohm at fast (conveyor alone, Z swept by
100 mV), and the passband gain is -0.27 dB at typical.

Buffer peaking into 2 pF
------------------------

With the filter cell's 0.3 pF Miller capacitor, the buffer peaked by 3 dB at
20 kHz into its 2 pF load (buffer alone, typical). The capacitor went to
0.6 pF, and to 1.2 pF when the buffer pair current was doubled (see the noise
entry). The buffer margin is now 65 deg at typical and 58.5 deg at fast
(loop bench).

Shared VBP carried the stopband into the output
-----------------------------------------------

Above the cutoff, X1 follows IN rather than B, because the CCII1 follower
runs out of loop gain and R1 drives X1. X1 is the well of M2 in CCII1, and
the gate-to-well capacitance of M2 put that swing on the shared VBP. The
buffer's pair sat on the same VBP, so the output at 32 kHz stood 21 dB above
node B, and the 16 kHz tone 2.4 dB above it (ac bench, typical). A second
VBP for CCII1 alone removed it. That fix was later replaced by a replica in
every conveyor (next entry), which keeps each VBP local.

Pair current swung by the signal
--------------------------------

The input pair has no tail, so its current follows the common mode of Y and
X exponentially. With VBP from a replica whose well sat on VCM, a 150 mVpp
signal at B swung the pair currents of CCII1 and the buffer by about two to
one. Their follower bandwidth, and with it the small error that they leave at
1 kHz, moved with the signal. THD was -36.1 dB at typical, nearly all second
harmonic (thd bench). Driven straight from an ideal copy of IN, the buffer
alone gave -34.1 dB, while its DC transfer was linear to 0.1 mV over
150 mV.

Each conveyor now holds a quarter-size replica of its input device (M5)
with its well on Y, fed with 4 nA from VBN, so VBP follows the input common
mode and the pair current stays put. THD is -46.3 dB at typical and
-45.0 dB at slow. The bias cell lost its two VBP branches. The replica node
picked up the X swing through the pair's gate-to-well capacitance and cost
up to 46 deg of margin on the loop bench (CCII1 at 63 deg at typical), so
each cell holds its VBP to VDD with 1 pF. Those margins were read between XD
and X, a break that the Miller capacitor bypasses, so the figure is not the
follower loop's phase margin.

Class-A gate headroom at the slow corner
----------------------------------------

Class-A devices made of two 4 um by 10 um PMOS in series needed 376 mV of
source-to-gate voltage at ss, 0 C and 0.45 V. N1 fell to 80 mV, which pushed
the mirror output device out of saturation, and the CCII1 follower gain
dropped to 0.82 (conveyor alone, slow). M3 and M4 are now single 10 um by
10 um devices. N1 sits at 131 mV at slow. Wider devices were rejected,
because their gate capacitance on N1 halved the follower bandwidth (14 kHz
at 20 um). Narrower ones (5 um and 3 um) were tried against the fast-corner
distortion below and pulled N1 too low at slow (THD -40.5 and -34.4 dB at
slow, thd bench rerun by hand with edited cells).

Class-A headroom
----------------

With 2.2 um sinks the class-A current was 23 nA, under the planned 26 nA,
and M3 kept 19.1 % of it at typical and 13.5 % at fast for a 150 mVpp tone
near 6 kHz (swing bench). The sinks are now 2.5 um wide (27 nA at typical),
and M3 keeps 30.0 %, 42.6 % and 20.9 % at typical, slow and fast.

Trim switch leakage
-------------------

A thin-oxide NMOS (sg13_lv_nmos) switch leaks 0.37 Gohm when off at ff and
70 C (minimum length), and leaks more at longer channels, from 17 Mohm at
1 um to 28 Mohm at 4 um. An off switch would then leave part of its unit
connected. The switches are thick-oxide sg13_hv_nmos devices (over 19 Gohm
off), driven from VDDD. This departs from the specification's sg13_lv
devices for this one use.

Operating point at the slow corner
----------------------------------

The VCM divider carries 85 pA at ss, 0 C and 0.45 V, and 47 nA at ff, 70 C
and 0.55 V. At the slow corner the operating point search of some trim
bench runs failed and fell back to a state with VCM at 0.11 V, which read a
cutoff of 0.55 kHz. The transient benches were not affected. The benches now
start the filter nodes at VDD/2 with a nodeset, and every run at every
corner converges. The divider's spread also sets VCM's noise near kT/C at
slow (42 uVrms share in the noise bench).

Untrimmed spread
----------------

The first cut measured -0.2 %, -20.0 % and +32.4 % at the reset code, 27 C
and 0.5 V, beyond the planned range of 0.74 to 1.36. The bank was
re-centred to 34 fixed units of 8.87 um square. Once the followers were
faster, the spread fell to -0.4 %, -17.4 % and +23.9 % (trim bench). Code 12
centres the typical corner, the slow corner needs code 4 (11.7 % to spare
above code 0) and the fast corner code 23 (14.1 % to spare below code 31).

Distortion and passband at the fast corner
------------------------------------------

At ff, 70 C and 0.55 V the first cut gave THD -31.9 dB and a passband gain
of -0.77 dB (thd and ac benches). An earlier account put this on the X1
well alone. The localisation below, from scratch copies of the first cut
with one conveyor at a time replaced by an ideal one (thd and ac benches at
fast, not project figures), shows that it is the sum of every well that
follows node B.

.. list-table::
   :header-rows: 1

   * - case
     - THD
     - gain at 100 Hz
   * - whole circuit
     - -31.9 dB
     - -0.77 dB
   * - buffer ideal
     - -36.5 dB
     - -0.54 dB
   * - CCII1 ideal
     - -37.6 dB
     - -0.33 dB
   * - CCII1 and buffer ideal
     - -58.8 dB
     - -0.10 dB

The bias bench prints the junction current into each signal well. For the
first cut at fast it read 190 pA into the Y well of CCII1, 385 pA into its
X well and 268 pA into the Y well of the buffer, all three moving with
node B, against 181, 365 and 324 pA on wells that sit at VCM or OUT. At DC
the filter loop forces the whole current into B's wells through R1, so
IN - B = R1 I(B), and I grows fourfold for every 75 mV that B falls. With
0.84 nA on B that gives a loss of about 7 % and the second harmonic seen.

Four attempts were made (benches rerun by hand with edited cells):

1. VCM a fixed 0.2 V below VDD from 10 nA through 20 Mohm of rppd: THD
   -43.7 dB at fast, but the sink's shot noise across the resistor took
   the input noise to 211.3 uVrms at typical, and still 202.1 uVrms with
   18 pF on VCM. Rejected, because the noise row is met at typical.
2. VCM from a PMOS diode fed 2.5 nA: its drop is 0.28 V at slow and
   0.15 V at fast, so THD fell to -29.1 dB at slow (sinks out of headroom)
   and reached only -36.1 dB at fast (Z copy of CCII2 out of headroom).
3. Every well device at half W and half L: THD -50.4 dB at fast, but
   flicker noise took typical to 230.5 uVrms. Rejected.
4. Kept: the VCM divider's upper diode has 16 times the W/L of the lower
   one, which puts VCM about 40 mV above VDD/2 (PTAT, 37 mV at slow and
   61 mV at fast), so the wells see 40 to 60 mV less forward bias. The
   replica M5 went to 1 um by 4 um and the buffer pair to 12 um by 8 um,
   which takes 6.5 um of well edge off node B.

THD is now -53.8, -46.8 and -41.7 dB and the passband gain -0.28, -0.27
and -0.39 dB at typical, slow and fast (thd and ac benches, extracted
conveyors and bank). The plan's budgets (-46 dB and
-0.2 dB) are not reached at fast. An ideal VCM at VDD - 0.2 V gave
-42.6 dB there, so the raised VCM is close to what the common mode can give
within the headroom of CCII2's Z copy (a divider ratio 32 gave -37.3 dB).

Replica sink starved at the slow corner
---------------------------------------

With eight 0.4 um by 10 um devices in series, the replica sink needed more
drain voltage than VBP leaves at ss and 0 C (VBP 0.13 V), so the pair ran
at 12.7 nA at slow against 15.6 nA at typical, and the slow corner lost
noise. The sink is now four devices of 0.8 um by 41 um, and the pair holds
16.8 to 18.5 nA at every corner.

Sink current falling at 70 C
----------------------------

The raised VCM cut the class-A headroom at fast from 20.9 % to 16.5 %,
because the sinks carried 24 nA at 70 C against 27 nA at 27 C. The ratio
of a 2.5 um sink to the 1 um reference diode drifted by -9 % at hot, and a
2.5 um by 25 um reference drifted the other way (+14 %). A reference of
1.6 um by 16 um holds the ratio within 2 % from 0 to 70 C. Wider sinks
alone (2.75 um) would have taken the noise at typical to 203.4 uVrms. The
sinks are now 3 um wide at 28 nA, and M3 keeps 23.5 % at fast by the
schematic's device currents. The swing bench reads the drawn conveyors
through a sink reference instead, which gives 20.9 % there.

Bank re-centred after extraction
--------------------------------

The extracted bank carries 6.2 % more capacitance than the schematic at the
same code, and the reworked conveyors moved the spread before trim, so the
slow corner would have needed code 0 or 1. The fixed part went from 34 to
30 units a sub-bank, and the reset code from 12 to 14.

Supply current above its budget
-------------------------------

The flat sinks and replicas cost 10 nA, so the supply current was 285.2 nA
at typical (top bench), above the plan's 280 nA and under the
specification's 300 nA. Trimming the replica current back to 278.5 nA left
the noise at typical 0.1 uVrms under its limit, so the current was kept.
The quieter buffer (see the open noise entry) took it to 294.4 nA.

Model fitted away from the cutoff
---------------------------------

The first fit of the Verilog-A conveyor took the follower pole and the X
impedance from 200 Hz to 20 kHz, with the pole from the phase alone. The model
filter then read 2.1 % below the transistor filter at typical (model bench,
code 14, extracted conveyors and bank). The filter conveyor's pole came out 7 % high, and the buffer's
response near 4 kHz has less droop than a single pole with its phase, so its
fitted pole took 1.1 % off the output at the cutoff. Every fit now runs from
1 to 10 kHz, the pole by least squares on the whole response, and the
buffer's pole by magnitude alone, since the buffer sits outside every loop.
The model bench reads +0.06, +0.24 and -0.26 % at typical, slow and fast
against the extracted conveyors and bank.

Well currents under the solver's tolerance
------------------------------------------

The well junction currents at 27 C are 0.1 to 10 pA, under ngspice's default
abstol of 1 pA. A DC sweep of the compiled model with a known saturation
current read 17 % low at every point but the first, while an operating point
at the same voltage read it exactly. The characterisation decks now set
abstol to 1e-16 A.

Model follower current on the wrong pin
---------------------------------------

The first model drew the follower's output current through X and tied XD to
X with 1 ohm. In the well run, which holds X and XD apart, the model's X then
carried nA of follower current where the transistor cell's X carries only
its well current, and the unit test that characterises the compiled model read
an X well current 120 times too large. The model now drives XD, as M3 does, and X draws only its well
current.

Top bench stopping at a clock edge of the trim load
---------------------------------------------------

With trim_reg's gate netlist in the top bench, ngspice stopped with
"timestep too small" at a clock edge of the load after the tones: at ff,
70 C and 0.45 V with 2 ns edges (crossings), then at typical with 4 ns edges
once the planted buffer and conveyor faults were applied, and at typical in a
whole signoff run. The node named changed from run to run (ibias, a mirror
node of CCII1, trim4), so no one node was at fault. The solver came to each
edge on a 0.5 us step. A 0.2 us maximum step throughout cured it but made
each run four times longer. A voltage source on a node of its own now puts a
breakpoint every 0.1 us from just before the load to the end of the run, so
the steps are short only there. The run at typical takes about 3 minutes
(top bench, clean and with the replica fault, and at ff with 0.45 V).

With the Z copies at 14 um by 7 um the same stop came back at ss and at
typical (and under the replica fault), on the latch and clock edges of the
load, naming ibias, trim2, N1 of CCII1 or node A. Scratch runs of the deck
at ss and at typical: 6 ns edges passed at ss but raced the read-back at ff
(SDO's last bit read 0), 8 ns edges, 20 ns pacing, trtol=1, itl4=100, KLU,
maxord=2, tighter pivoting, abstol=1e-15 and a 1e15 or 1e12 ohm shunt all
still stopped. Pacing from 100 us before the load passed at ss with 6 ns
edges, but with 4 ns edges it stopped at ss and at typical. The bench now paces from 100 us before the load and runs at a
relative tolerance of 1e-5 (the sign-off's is 1e-4), which passed at all
three corners with 4 ns edges. Each top run takes about 4 minutes.

Noise at the slow corner
------------------------

The first cut read 224.6 uVrms at slow after three recorded attempts:

1. Buffer pair from 12 to 24 nA: slow 231.9 to 208.1 uVrms. Kept.
2. Filter pairs from 16 to 24 nA: slow 199.4 uVrms, but the supply current
   reached 296 nA with 20 nA pairs. Not kept.
3. Mirror areas four times larger: slow 202.9 uVrms, but the buffer margin
   fell to 49 deg at fast. Not kept.

The flat replica current of the second revision brought the slow corner to
208.1 uVrms. With the rest of the macro built, the noise bench was split by
device group at slow (scratch deck, schematic cells). The two pairs that
carry the signal without gain ahead of them lead: CCII1's pair 84.7 uVrms
and the buffer's pair 86.6 uVrms, then the buffer mirror 65.6, CCII2's class-A
device and Z copy 57 each, and CCII1's 51 each. Below 300 Hz the whole
circuit gives 80.5 of the 201 uVrms, so most of it is white noise near the
band edge. Five more attempts were made, each on a scratch copy of the
cells, with the noise at slow from the schematic:

4. Buffer mirror of the same W/L at four times the area (two 1.5 um by
   20 um in series), 20 % more buffer pair current (replica 1 um by
   4.8 um) and a 1.4 pF Miller capacitor for the margin: 205.4 to
   199.0 uVrms. Kept. On the extracted conveyors and bank (noise bench)
   the slow corner reads 201.5 uVrms, typical 191.4 and fast 190.0, at
   294.4 nA (top bench, typical) and pm_buffer 61.9 deg or more.
5. A better split in the buffer, 40 % more pair current and 30 % less
   class-A current, with the Miller capacitor at 48 um square to hold
   60 deg: 194.8 uVrms, but THD at slow fell to -39.4 dB. With 15 % less
   class-A current and the old capacitor the margin fell to 52.9 deg. Not
   kept.
6. More current in the filter pairs (replica L 4.8 um, +20 %): -3 uVrms for
   12.5 nA, and +10 % gave -1.7 uVrms for 6.2 nA. Either takes the supply
   current past 300 nA on top of attempt 4. Not kept.
7. Quieter passive parts of the bias: the VCM divider at four times the area
   gave -1.3 uVrms but moved VCM by -10 mV and THD at fast to -39.6 dB, and
   the VCM capacitor at twice the area gave -0.9 uVrms but left VCM moving
   4.6 mV in the last millisecond before the tones at slow. The filter
   mirrors at four times the area gave -1.4 uVrms and would need the drawn
   conveyor redrawn, for an extracted figure near 200.1 uVrms. Not kept.

8. Replicas at half their current (M10 half as wide, M5 twice as long), to
   free current for the pairs: the pair currents fell at slow (buffer pair
   28.8 against 31.8 nA) and rose at typical, so with the filter mirrors of
   attempt 7 the slow corner read 200.0 uVrms and the typical supply current
   304.6 nA. Not kept.

After these attempts the slow corner read 201.5 uVrms at the reset code,
at which its cutoff is 23 % low (3.07 kHz, ac bench), so the input-referred
density rises inside the integration band. The part ships trimmed, and the
noise bench now runs at the code that the model pick gives for the corner
(14, 5 and 29 at typical, slow and fast). The whole sign-off run of revision
b57de91 (``signoff run signoff/ledgelowpass.toml``, extracted conveyors and
bank) reads 191.4, 194.0 and 196.8 uVrms, so the row is met at every corner.
Fast keeps 3.2 uVrms of margin, just inside the plan's 197 uVrms target.
Meeting the row at the reset code as well would cost about 8 nA of pair
current, which the 300 nA limit does not leave.

Open: spread of the trimmed cutoff under mismatch
-------------------------------------------------

A trimmed part must hold 7 % at every supply and temperature under
mismatch. The plan splits this into a sigma of at most 1.0 % and a
systematic error (pick residual, model error and drift from the pick point)
within 4 %. The trim bench prints the drift as fc_drift_pct, the cutoff
against the same code and mismatch draw at 27 C and 0.5 V. On revision
5bca6bf (``signoff sim signoff/ledgelowpass.toml trim --corner
typical,slow,fast --samples 16``, extracted conveyors and bank) it read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Drift over 0.45 to 0.55 V, 0 to 70 C
     - Cutoff under mismatch
     - Sigma
   * - typical
     - 14
     - -1.32 to +2.95 %
     - -3.92 to +3.21 %
     - 1.59 %
   * - slow
     - 5
     - -5.09 to +3.28 %
     - -10.29 to -3.16 %
     - 1.58 %
   * - fast
     - 29
     - -1.20 to +2.24 %
     - -1.53 to +4.63 %
     - 1.42 %

Six slow samples missed the cutoff_mismatch row, and no corner met the
cutoff_sigma row. The crossings (doc/crossings.rst, revision ab3c9f7)
showed the same loss with best-case passives, where ss read -6.62 % at 0 C
and 0.45 V with code 27, while the fast crossings stayed within -1.73 to
+2.25 %. After attempt 6 below, cutoff_mismatch is met at every corner and
only cutoff_sigma stays on the pending list. On revision f6be0ff (whole
sign-off run) the trimmed cutoff reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Without mismatch, 0.45 to 0.55 V, 0 to 70 C
     - Cutoff under mismatch
     - Sigma
   * - typical
     - 11
     - -0.90 to +2.57 %
     - -4.06 to +1.54 %
     - 1.55 %
   * - slow
     - 3
     - -2.56 to +1.92 %
     - -6.66 to -0.62 %
     - 1.66 %
   * - fast
     - 23
     - -0.39 to +1.76 %
     - -1.71 to +3.23 %
     - 1.37 %

The crossings on revision 93b328e hold it within -2.56 to +3.02 % (ss with
best-case passives -1.86 to +2.72 % with code 23), and cutoff_0v4 reads
-9.79 % at slow, inside its 10 %.

**Shares of the spread.** Each device group was given its mismatch alone
(mm_ok=0 on every other kit device) in scratch copies of revision 6ea1f04,
on the schematic at slow (code 7), 16 samples each:

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma
   * - all devices
     - 1.70 %
   * - Z copies M3 and M4
     - 1.14 %
   * - replica M5 and its sink M10 (M5 alone 0.56 %)
     - 0.58 %
   * - pair M1 and M2
     - 0.20 %
   * - bias cell
     - 0.13 %
   * - buffer
     - 0.13 %
   * - mirror M6 and M7
     - 0.12 %
   * - sinks M8 and M9
     - 0.07 %
   * - resistors
     - 0.02 %
   * - bank
     - 0.01 %

The groups add in quadrature (1.47 % against 1.48 % over 64 samples), so
the Z copies carry three quarters of the variance and the replica a fifth.
With only their own mismatch, the Z copies at 15 um by 15 um read 0.76 % and
the replica at 2 um by 8 um 0.28 %, as the square root of the area predicts.
One of the 64 samples (seed 39) found a second operating point in the trim
bench's ac run, with VCM at 0.12 V and the cutoff at 144 Hz. It lies outside
the 16 seeded samples of the rows and is listed here, not mended.

**Loss at low supply.** At ss, 0 C and 0.45 V, N1 of CCII1 sits at 119 mV,
because M3 needs 331 mV of source-to-gate voltage there. The mirror output
M7 then leaves saturation (its top device has 73 mV against 94 mV, four
thermal voltages), the follower gain falls from 0.993 to 0.973 and the X
resistance rises from 29 to 136 kohm. A floating 50 mV source between N1
and the gates of M3 and M4 in CCII1 alone (scratch deck) took the cutoff at
that point from -4.32 to +0.38 % and at 0.4 V from -20.4 to -1.8 %. The
same shift in CCII2, the buffer or VBP changed nothing, so the loss follows
N1 of CCII1 alone.

**Rise with temperature.** One group at a time was heated from 0 C (trise)
or cooled from 70 C in scratch decks on the schematic, and the mean of the
two taken. The well currents were moved with twin junction devices.

.. list-table::
   :header-rows: 1

   * - Cause
     - Typical, 0.5 V
     - Slow, 0.45 V
   * - rppd temperature coefficient
     - -1.53
     - -1.49
   * - wells on X1, copied to node A by Z1
     - +1.20
     - +0.80
   * - wells on node B
     - +0.43
     - +0.26
   * - conveyor channels
     - +3.25
     - +6.96
   * - measured, 0 to 70 C
     - +3.33
     - +6.46

Moving one fitted parameter group of the model at a time splits the
channels into follower lag (the X1 pole and the X impedances, about +5.2
points) and the Z copy's AC term (-1.3 points). The lag grows because the
pair and class-A currents are fixed while gm falls about 20 % from 0 to
70 C. At slow a further 3 points is the low-supply loss above going away as
the part warms.

**Attempts.** Each was made in a scratch copy with the cell redrawn through
layout/ccii.tcl (ccii.toml passed DRC and LVS every time) and run with the
trim bench (16 samples) and, where named, the ac, noise, thd, loop, swing
and top benches at the three corners.

1. Z copies 15 um by 15 um, replica 2 um by 8 um. Sigma 0.94 % at slow, but
   the larger gate area deepened the cold loss, so slow read -8.49 to
   -5.04 % under mismatch and -23.1 % at 0.4 V.
2. Z copies 20 um by 10 um (W/L 2, N1 about 21 mV higher), replica 2 um by
   8 um, C1 10 um. The cold loss fell to 2.7 points and cutoff_mismatch was
   met at every corner (-6.43 % worst at slow). Sigma read 1.01, 0.98 and
   0.92 % at typical, slow and fast, cutoff_0v4 -10.95 % at slow, and the
   rise from 0 to 70 C grew to 5.3 to 5.8 points. With C1 at 6 um it was
   about the same.
3. Z copies 22 um by 11 um, otherwise as 2. Sigma 1.10 % at typical and
   1.24 % at slow, fast picked code 31, the end of the range, thd read
   -38.8 dB and class-A headroom 19.3 % at fast, and the supply current
   297.0 nA.
4. Z copies 20 um by 10 um, replica 3 um by 12 um, C1 10 um, and R1 and R2
   one unit longer to bring fast back into the trim range. Sigma read 0.96,
   1.05 and 0.87 %, cutoff_mismatch -3.83 to +3.89 % and cutoff_0v4 -9.07 %
   at worst, but thd missed at fast (-39.09 dB), slow picked code 2 and the
   supply current rose to 298.95 nA.

5. The Z copies in a well of their own on VCM, the lever named after
   attempt 4. In a scratch copy the conveyor got a VCM pin for the well of
   M3 and M4 (24 um by 12 um), the model a pin for that well's current, and
   the replica 3 um by 12 um, all on the schematic. CCII1's phase margin
   needs C1 of 20 um (69.6 deg at worst; 57.1 deg with 14 um, under the
   plan's 58 deg), and thd at fast read -40.94 dB. The record does not say
   where the loop was opened; a figure read between XD and X, a break that
   the Miller capacitor bypasses, is not the follower loop's phase margin.
   But with M3's bulk off X the class-A stage loses its local feedback:
   the fitted X impedance of CCII at typical rises from a zero at 164 Hz
   instead of 429 Hz, about 0.74 Mohm at 4 kHz against
   0.30 Mohm, so the untrimmed cutoff at typical moved +13 %, the drift
   reached +6.1 % at 70 C, the model missed the transistors by 7.5 % at
   slow, the class-A headroom fell to 16.1 % at fast, and fast ran out of
   trim range (code 31). Not kept.
6. Kept: Z copies 14 um by 7 um (W/L 2 at about their old area), the
   replica 3.2 um by 12 um, C1 6 um, and each well ring drawn to the height
   of its own widest device, so that the Y well on node B stays short. N1 of
   CCII1 now sits at 140 mV at ss, 0 C and 0.45 V (119 mV before), so M7
   stays saturated. The replica was first 3 um by 12 um, which took the
   pair from 16.8 to 18.0 nA and the supply to 298.9 nA, because its channel
   length then came near the pair's; at 3.2 um the pair carries 17.0 nA
   and the supply reads 294.8 nA.

**Distortion from the class-A well.** The reading after attempt 4 blamed
the forward-biased source junctions of M3 and M4. Runs that change one
thing each do not bear it out. With the Z copies 20 um by 10 um, the
replica 3 um by 12 um and C1 10 um (schematic, thd bench at fast, -39.41 dB
as drawn), M3 and M4 with half their source junction (one shared strip,
as and ps set in the netlist) read -39.41 dB, with no source junction
-39.45 dB and with no drain junction -39.41 dB. With their wells on an
ideal copy of X (a voltage source, which keeps the bulk drive and takes
every bulk current off X) the figure was -41.88 dB; in CCII1 alone
-41.60 dB, in CCII2 alone -39.62 dB. So the distortion is the charge that
M3 and M4 draw from their well through the gate and channel (mainly the
gate-to-well capacitance, nonlinear in weak inversion), taken from X1,
which swings with node B; Z1 copies M3's current with that charge in it to
node A. X2 sits at VCM and adds nothing. It grows with the area of M3 and M4
(thd at fast, schematic, replica 3 um by 12 um, C1 6 um):

.. list-table::
   :header-rows: 1

   * - Z copies
     - Area
     - thd at fast
     - cutoff_sigma, 16 samples
   * - 14 um by 7 um
     - 98 um2
     - -40.79 dB
     - 1.43 to 1.65 %
   * - 16 um by 8 um
     - 128 um2
     - -40.47 dB
     - 1.27 to 1.46 %
   * - 18 um by 9 um
     - 162 um2
     - -39.89 dB
     - 1.15 to 1.31 %
   * - 20 um by 10 um (C1 10 um)
     - 200 um2
     - -39.41 dB
     - 0.96 to 1.05 % (attempt 4, with R1 and R2 one unit longer)

**Why sigma stays above 1.0 %.** In this filter the natural frequency and
the Q of the pole pair both go as the square root of the product of the two
filter conveyors' copy ratios Z/X, and a Butterworth response's -3 dB point
moves with Q as with the natural frequency, so the cutoff moves one to one
with each copy ratio. The kit's PMOS threshold mismatch is 2.2 mV over the
square root of the area in um2, and in weak inversion a threshold step
dV gives a current step dV/(n UT), with n UT about 32 mV at ss and 0 C.
For 98 um2 devices that is 0.31 mV between M3 and M4, about 1.0 % per
conveyor and 1.4 % for the two. With M3 and M4 mismatch-free, the rest of
the circuit gave 0.36 % (the 16 um by 8 um variant, 16 samples at slow). Sigma of 1.0 % therefore needs about 220 um2 in the
Z copies of both conveyors. CCII2's could grow freely, since X2 is quiet,
but CCII1's alone would leave 1.0 %, and at that area its gate-to-well
capacitance takes thd at fast past -40 dB (the table above). A well driven
by a copy of X1 that takes the charge elsewhere would remove the conflict,
as the ideal source showed, but needs a buffer for that well in each
conveyor, and the supply current leaves 5 nA to the 300 nA limit.
cutoff_sigma stays on the pending list with its best figure on the drawn
design. The 64-sample runs of the 16 um by 8 um variant read 1.10 and
1.27 % at slow (two draws, C1 0 and 6 um), so the 16-sample figures scatter
by about a fifth about the true spread.

Open: distortion at the band edge
---------------------------------

At 4 kHz and 150 mVpp the thd bench read -31.0, -33.2 and -28.4 dB at
typical, slow and fast on revision 0c4e270 (production codes 11, 3 and 23),
almost all of it second harmonic. Copies of the bench's 4 kHz deck with B
and OUT saved and one thing changed at a time (ngspice run by hand at the
corner's production code, not project figures) split it as follows.

.. list-table::
   :header-rows: 1

   * - Change
     - Typical, B / OUT
     - Fast, B / OUT
   * - none
     - -42.9 / -31.0 dB
     - -37.7 / -28.4 dB
   * - buffer VBP from an ideal copy of its replica's DC value
     - -42.8 / -40.3 dB
     - -37.6 / -35.2 dB
   * - buffer replica current doubled
     - -42.8 / -35.8 dB
     - -37.5 / -31.8 dB
   * - buffer hold cmim removed
     - -42.9 / -33.4 dB
     - -37.6 / -30.3 dB
   * - buffer pair current doubled
     - -43.0 / -33.8 dB
     - -37.7 / -30.9 dB
   * - buffer Miller cmim halved
     - -42.9 / -33.8 dB
     - -37.7 / -30.8 dB
   * - buffer Miller cmim doubled
     - -42.9 / -29.1 dB
     - -37.6 / -26.9 dB
   * - 1 pF load in place of 2 pF
     - -42.9 / -31.4 dB
     - -37.7 / -28.8 dB
   * - buffer hold cmim to Y in place of VDD
     - -43.3 / -31.0 dB
     - -37.9 / -28.7 dB
   * - buffer Y from an ideal copy of B
     - -42.8 / -30.8 dB
     - -37.6 / -28.2 dB
   * - CCII1 VBP from an ideal copy of its replica's DC value
     - -49.5 / -32.0 dB
     - -40.3 / -29.3 dB

The buffer's replica sets VBP through a pole near 10 kHz, so above a few kHz
the pair current swings with the signal and modulates the follower error
that carries the Miller and load currents. With VBP ideal the buffer still
leaves its loop gain at 4 kHz (about 26 dB), and the buffer's second
harmonic adds to B's nearly in phase. A hold cmim to Y couples VBP the wrong
way, because VBP must fall as Y rises. The well leakage of the buffer and of
CCII1 plays no part at 4 kHz. Node B itself (-42.9 and -37.7 dB) comes mostly
from the same replica lag in CCII1.

Attempts:

1. Kept: the buffer replica at 10 nA (M10 at 1.6 um, M5 at 1 um by 2.1 um so
   that the pair stays near 29 nA without more width on B), M3 and M4 at
   3 um by 5 um (the W/L of 6 um by 10 um with a quarter of the gate on N1)
   and the Miller cmim at 1.6 pF for phase margin, the mirror at 1.75 um by
   20 um to win back the common-mode headroom at slow. THD at 4 kHz went to
   -35.7, -38.1 and -31.6 dB at typical, slow and fast, and the supply to
   298.4 nA: the replica adds 5.2 nA and the pair gives back 1.3 nA.
2. A small buffer pair that makes the replica fast enough (4.5 um by 3 um, no
   hold cmim): -40.5 dB at typical, but 213 uVrms of noise at fast, because
   the buffer pair's noise is mostly white and set by its current and
   gm/I. Pairs at W/L 0.75 or less leave weak inversion and give 201 to
   207 uVrms. Rejected.
3. Milder replicas: 1.5 times (M5 1 um by 3.2 um) gives -33.9, -30.3 and
   -36.5 dB, 1.25 times -32.7, -29.5 and -35.2 dB, with no gain at the
   common-mode end. Rejected for the doubled replica.
4. The filter conveyors' hold cmim removed (schematic run at typical and
   fast): 0.6 dB at 4 kHz. Not worth a redrawn cell.

With B at -42.8 dB at typical, OUT reaches -40 dB only with a buffer below
about -47 dB on its own, and the ideal-replica buffer alone gives -40.2 dB.
Within 300 nA (1.6 nA left) and 197 uVrms (196.8 uVrms at fast) the row
thd_4k is out of reach in this topology and stays pending with its figure.
The next lever is a replica whose pole sits well above the band in every
conveyor, which needs current that the supply row does not leave.

Open: distortion over the input common mode at 70 C
---------------------------------------------------

THD at 1 kHz fails at 70 C toward either end of node B's window. On revision
0c4e270 the fast corner read -37.9 dB with the driver's common mode 20 mV
under VCM, and ss and ff at 0.45 V and 70 C read -31.1 and -32.4 dB 20 mV
above it. Copies of the thd bench's decks with one thing idealised (ngspice
run by hand, not project figures) split it by node and mechanism.

.. list-table::
   :header-rows: 1

   * - Change
     - ff, 0.55 V, -20 mV, A / B / OUT
     - ss, 0.45 V, +20 mV, A / B / OUT
     - ff, 0.45 V, +20 mV, A / B / OUT
   * - none
     - -33.4 / -40.0 / -37.9 dB
     - -27.6 / -30.5 / -31.1 dB
     - -29.4 / -31.3 / -32.4 dB
   * - CCII1 Y wells on an ideal copy of B
     - -36.0 / -42.8 / -40.0 dB
     - -26.9 / -30.3 / -30.8 dB
     - -28.8 / -31.0 / -32.0 dB
   * - buffer Y wells on an ideal copy of B
     - -35.9 / -42.6 / -39.9 dB
     - -27.0 / -30.3 / -30.9 dB
     - -28.9 / -31.1 / -32.1 dB
   * - CCII1 X wells on an ideal copy of X1
     - -32.8 / -43.5 / -41.3 dB
     - -26.4 / -29.6 / -30.2 dB
     - -28.0 / -30.4 / -31.4 dB
   * - all wells on B and X1 ideal
     - -41.6 / -45.8 / -49.4 dB
     - -25.3 / -29.1 / -29.6 dB
     - -27.1 / -29.9 / -30.8 dB
   * - CCII2 Z copy drain held
     - -32.9 / -39.5 / -37.5 dB
     - -27.3 / -35.1 / -36.6 dB
     - -26.9 / -34.5 / -36.3 dB
   * - CCII1 class-A drain held
     - -33.5 / -39.8 / -37.7 dB
     - -26.0 / -34.3 / -34.8 dB
     - -28.7 / -36.1 / -37.4 dB
   * - all five drains near B held
     - -33.0 / -39.1 / -37.1 dB
     - -43.5 / -49.1 / -45.5 dB
     - -41.0 / -48.2 / -44.6 dB

A held drain sits on an ideal copy of VCM and its current is fed into its
node by a controlled source. At the low end the wells make it, already at
node B: CCII1's X wells are worth 3.4 dB, its Y wells 2.1 dB and the
buffer's Y wells 2.0 dB. At the high end the PMOS drains near B lose their
headroom, mainly CCII2's Z copy into B and CCII1's class-A drain at X1.

With VCM from an ideal source at VDD - D, D swept from 175 to 225 mV, the
window of D that holds -40 dB at both ends is 192 to 197 mV at ff, 0.55 V
and 70 C, 186 to about 228 mV at the slow corner and above 182 to 185 mV
at typical and at 0.55 V and 0 C. At 0.45 V and 70 C there is none (ss
needs D of at least 197 mV for +20 mV and at most 186 mV for -20 mV). At
70 C node B has about 185 mV of room, from VDD - 285 mV where the wells
leak to VDD - 100 mV where the drains run out, against 190 mV for 150 mVpp
and 20 mV either side. The bias cell's VCM, VDD/2 plus a PTAT offset, gives
D of 214 mV at the fast corner, 174 to 177 mV at 0.45 V and 70 C and 188 mV
at the slow corner.

Attempts:

1. VCM held ideally at VDD - 190 mV plus 0.3 mV/K below 70 C: it passes at
   the three corners' cold ends but at 70 C reads -39.7 and -42.0 dB at ff
   and 0.55 V, -39.5 and -38.5 dB at ff and 0.45 V, -36.7 and -39.3 dB at ss
   and 0.45 V (+20 and -20 mV). An ideal law alone does not close it.
2. A VCM with slope one to VDD from a PMOS source follower (two gate-source
   drops subtracted): D does not move with VDD and ss to ff spreads only 173
   to 186 mV at 70 C, but it rises with temperature (141 to 181 mV at tt
   from 0 to 70 C) and costs about 6 nA. Sized for 70 C it gives D of about
   166 mV at typical, where +20 mV reads -35 dB. Rejected. A PMOS minus an
   NMOS drop spreads 40 to 68 mV from ss to ff. Rejected.
3. CCII1's Z copies resized with the ideal law, ss, 0.45 V, 70 C, +20 mV:
   -36.7 dB as drawn (14 um by 7 um), -35.6 dB at 10 um by 10 um, -35.3 dB
   at 14 um by 14 um, -37.1 dB at 14 um by 5 um. The drain headroom in weak
   inversion does not depend on size.
4. The buffer of the band-edge entry: -38.7 dB at the fast corner's low end
   (0.8 dB better), but -39.0 dB at ss, 0.45 V, 70 C and the common mode on
   VCM (0.7 dB worse), because a cleaner buffer cancels less of the core's
   second harmonic there.

Earlier attempts on the VCM law (the distortion entry at the fast corner)
found the same bound. A divider of stacked diodes, whatever its ratios and
length, gives D = s VDD + k T with no constant term (s at most 1, k of
either sign from the W/L ratios). Holding D within 192 to 197 mV at 0.55 V
and 343 K and at least 186 mV at 0.45 V and 273 K then needs s of at least
2.4, so no such law meets the fast corner's low end without costing the
slow corner's high end. A constant term means a voltage reference.

thd_cm_low at fast (-38.7 dB), thd_range at ss, 0.45 V
and 70 C (-39.0 dB), thd_cm_low_range at ss, 0.55 V and 70 C and
thd_cm_high_range at 0.45 V and 70 C stay pending with their figures. Two
changes are needed together: a VCM at VDD minus about 190 mV independent of
supply, temperature and process within a few mV, which needs a reference
this macro does not have, and about 10 mV more window at 70 C, from less
well current on X1 and B (at a noise cost that the 197 uVrms budget does not
leave) or a Z copy and class-A stage that need less drain headroom.

Open: passband at the slow process, 0.55 V and 70 C
----------------------------------------------------

The passband_range row (the passband at every supply and temperature of the
slow and fast corners) reads -0.539 dB at ss with wcs passives, 0.55 V and
70 C, against at least -0.5 dB (ac bench at code 3, extracted conveyors and
bank, revision 0d3e384). The rest of its grid holds; the nearest points are
-0.491 dB at ss, 0.45 V, 70 C and -0.485 dB at ss, 0.5 V, 70 C, and the slow
process reads -0.289 dB at 0.55 V and 27 C. Copies of the ac bench's deck at
ss, 0.55 V and 70 C with one thing changed (ngspice run by hand, not project
figures) split the loss.

.. list-table::
   :header-rows: 1

   * - Change
     - gain at 100 Hz
   * - none
     - -0.539 dB
   * - CCII1's X wells (M2, M3, M4) on an ideal copy of X1
     - -0.391 dB
   * - CCII1's M3 and M4 alone on that copy
     - -0.431 dB
   * - CCII1's Y wells (M1, M5) on an ideal copy of B
     - -0.485 dB
   * - the buffer's Y wells (M1, M5) on an ideal copy of B
     - -0.486 dB
   * - all wells on B and X1 on ideal copies
     - -0.278 dB
   * - VCM 20 mV higher, from an ideal shift
     - -0.476 dB
   * - 27 C
     - -0.289 dB

At that point the sources on VDD put 180 pA into X1 (M2 47 pA, M3 and M4
66 pA each) and 127 pA into B (CCII1's M1 49 pA and M5 15 pA, the buffer's
M1 58 pA and M5 5 pA), op analysis of the same deck. In the kit's junction
model this current comes from the gate edge of each source: a source's area
and perimeter move it by under 1 %, so it scales with W and grows e-fold
for every 57 mV of VDD - VCM. The wells cost 0.26 dB of the 0.54 dB,
about 0.004 dB for every um of source edge in a well on B or X1; the rest is
the loss that the slow corner has at 27 C.

Attempts (the extracted conveyors with devices edited in a copy of their
netlist, or ``signoff sim --schematic`` in scratch copies of the project;
phase margins from a copy of the loop bench opened at M2's bulk, which every
path of the follower loop crosses):

1. M3 and M4 of the filter conveyors in a well of their own on VDD, which
   takes 28 of the 64 um of source edge in the wells on B and X1 off X1.
   Their gate-to-well capacitance, about 190 fF each, was the followers'
   Miller capacitor, and their forward body bias was 33 mV of N1's headroom
   at ss, 0 C. With C1 at 6 um the gain reads -0.472 dB at ss, 0.55 V, 70 C,
   but -0.498 dB at ss, 0.45 V, 70 C and -0.472 dB at the slow corner (from
   -0.373 dB): CCII1's follower gain rises from 0.986 to 0.996, because M3's
   bulk on X1 had held it under one and so lifted B 0.12 dB over X1. Two 14
   um fingers each (196 um2) bring N1 back to 124 mV and read -0.467, -0.488
   and -0.457 dB at those points. The loops then need a Miller capacitor:
   with those devices C1 of 6 to 10 um gives 24 to 44 deg, and with the
   drawn 14 um devices C1 of 17 um gives 50 to 62 deg at 21 to 25 kHz, 20 um
   55 to 68 deg at 17 to 20 kHz and 24 um 59 to 74 deg at 13 to 14 kHz,
   against 63 to 69 deg at 18 to 25 kHz as drawn. With C1 at 17 um thd_4k
   reads -34.6 dB at typical and -30.5 dB at fast (from -36.1 and -31.8 dB
   on schematics). Rejected: no C1 gives both a margin over 55 deg and the
   followers' speed, and the slow corner's margin falls from 0.13 to 0.03 or
   0.04 dB. Above 14 um a single finger of lv PMOS raises its threshold in
   the kit's model (0.40 V at 14 um, 0.48 V at 42 um, ss, 0 C), so wider
   devices need fingers.
2. The filter conveyors' pair at 7 um by 14 um (98 um2, W/L 0.5) with the
   replica at 1.6 um by 12 um, which takes 4.6 um of source edge off B and
   3 um off X1: -0.507 dB at ss, 0.55 V, 70 C, but VBP at ss, 0 C falls from
   133 to 113 mV, and the pair leaves weak inversion. With attempt 3 in the
   same run the input noise reads 198.0, 200.7 and 204.2 uVrms at the three
   corners (from 191.8, 194.4 and 196.6 uVrms on schematics), the filter's
   share rising from 163.7 to 171.0 uVrms at typical while the buffer's
   stays near 95 uVrms. Rejected.
3. The buffer's M3 and M4 in a well on VDD instead of OUT. Their bulk on
   OUT held the buffer's gain under one, as M3's did in CCII1, so the
   buffer's loss goes: -0.476 dB at ss, 0.55 V, 70 C and -0.249 dB at the
   slow corner. The well loss in the core stays as it is, and pm_buffer
   falls from 64.4 to 51.7 deg at typical on the loop bench. Rejected; with
   attempt 2 the gain reads -0.443 dB at ss, 0.55 V, 70 C, with that
   attempt's noise. With attempt 1 instead (C1 of 17 um, schematics) the
   common mode's low end holds at 70 C (thd_cm_low -41.5 dB at fast, from
   -38.5 dB), but the noise at slow reads 200.0 uVrms (from 194.4), thd at
   ss, 0.45 V and 70 C -37.9 dB (from -39.0) and pm_buffer stays at
   51.7 deg.

VCM cannot take the forward bias off at 0.55 V alone. The 20 mV shift above
is worth 0.063 dB, so the passband needs VDD - VCM under about 210 mV at
0.55 V and 70 C, while the slow corner's thd_cm_high needs at least 186 mV
at 0.45 V and 0 C. A divider's law VDD - VCM = s VDD + k T meets both only
with s of at least 1.5, and a divider gives s of at most 1 (the common-mode
entry above). passband_range stays pending at -0.539 dB. Closing it needs
less source edge in the wells on B and X1 without losing the Miller
capacitance and headroom that M3 and M4 give in the X well, or a VCM at a
fixed distance under VDD, which needs a reference. A driver that holds M3
and M4's well on a copy of X1 would keep both and take their 132 pA off R1
(the table's row for M3 and M4 alone, -0.431 dB), but it has to follow a
150 mVpp tone into about 0.5 pF of well, and the supply current leaves
1.6 nA.

Noise at the hot crossings
--------------------------

The crossings (doc/crossings.rst, ``make crossings`` on revision ee8cb75,
with the ac and noise benches at the code picked for each crossing's process
and passives) read 211.6 uVrms of noise at ss, 70 C and 0.45 V,
210.5 uVrms at ff with wcs passives and 201.7 uVrms at ff, 70 C and 0.45 V.
On revision 93b328e, before the buffer's replica went to 10 nA, they read
212.0, 207.7 and under 200 uVrms, so the faster replica costs about 3 uVrms
where the buffer's white noise dominates. The wcs passives take the code to
2, where the cutoff sits near 4 kHz but R1 and R2 carry their larger
thermal noise. The passband at ff with wcs passives, -0.5008 dB on 93b328e,
reads -0.4909 dB with the new buffer.

The project's row noise_range runs the noise bench at every supply and
temperature of each corner, with the code picked for the corner's process
(``signoff run`` on revision d13f6c2). Seven of its 27 points miss
200 uVrms, at worst 211.6 uVrms with slow transistors at 0.45 V and 70 C.
Fast misses only at 0.45 V and 70 C, as at the crossing (201.7 uVrms), and
typical reads 199.9 uVrms at 0.55 V and 70 C. The crossings run the same
grid with their own process and passives, where ff with wcs passives reads
215.1 uVrms at 0.45 V and 70 C. Noise also fails at 70 C with typical
transistors at 0.45 and 0.5 V and with slow transistors at every supply,
and with slow transistors at 0.45 V and 27 C. These cases are not mended.

Distortion missing from the model
---------------------------------

The first model's only nonlinearity was the well junction current. For
150 mVpp at 1 kHz it read -43.1 dB at fast against -41.7 dB on the extracted
conveyors, but -75.4 dB at typical and -100.7 dB at slow against -53.8 dB
and -46.8 dB (``make records`` on the model, thd bench in the clean run of
the faults check).

The conveyors were then swept alone at each corner's own point (Y and Z by
100 mV about VCM, and 20 nA into X), and the thd bench deck was rerun by
hand with every node saved and with one filter conveyor at a time swapped
for the model. Three effects were found.

1. The Z copy runs out of headroom as its drain nears VDD. With Y and X
   held, the Z current of the filter conveyor departs from a line by 31 pA
   at 70 mV above VCM at typical, growing about e-fold every 18 mV. The
   class-A device M3 does the same with X, with the opposite sign. At
   typical and 100 Hz these two give most of the 87 uV second harmonic at
   node B.
2. The follower's static transfer is curved. Its square term is -0.09 per
   volt for CCII1 and -0.08 for the buffer at slow, about -50 dB each at
   75 mV, against -0.002 and -0.004 at typical.
3. The class-A current of CCII1 swings by about 5 nA at 1 kHz. Pushing 4 nA
   into X rather than out of it raises the X impedance by about a quarter,
   raises the follower gain by 0.008 at slow and lowers the X conductance
   copied to Z by a tenth. Before these terms were in the model, the model's
   CCII1 in an otherwise transistor filter left 32 uV of second harmonic at
   node A against 121 uV at typical.

Each term is now in the model with its own parameters, fitted from DC sweeps
of Y and Z and from AC runs with Y moved and with current pushed into X. The
voltage slopes of the Y capacitance and of the X capacitance copied to Z
(about -0.2 and -0.5 pF per volt at typical) went in with them. For
150 mVpp at 1 kHz the model reads -53.9, -46.9 and -43.6 dB at typical, slow
and fast (``make records``, production codes 14, 5 and 29) against -53.9,
-46.0 and -41.6 dB from the thd bench (reset code 14). At 300 mVpp it reads
-32.1, -25.8 and -32.3 dB against -33.1, -27.0 and -33.0 dB from the thd
bench deck rerun by hand at that amplitude.

Model filter without an operating point
---------------------------------------

With the class-A current as a plain exponential, the model filter found no
operating point at ff, 27 C and 0.5 V (gmin and source stepping both
failed), read its cutoff 96.5 % below 4 kHz, and the trim bench picked
code 0 at fast. The exponential grows without bound as the drive goes
negative, and the follower gain term multiplied it. The exponential now
continues as a line once the current drawn from X passes 1.7 times the sink
current, and the gain and conductance terms see the class-A current bounded
by a tanh at the sink current. The trim bench picks 14, 5 and 29 again, and
the model bench reads +0.27, +0.25 and -0.05 % at typical, slow and fast.

Model distortion above 1 kHz
----------------------------

Above 1 kHz the distortion on transistors rose far faster than on the model.
For 150 mVpp at the production codes the thd bench on revision 0c4e270 reads
-40.2 and -31.0 dB at 2 and 4 kHz at typical, -48.3 and -33.2 dB at slow and
-34.4 and -28.4 dB at fast, against -50.1, -47.8, -51.8, -48.4, -41.2 and
-41.6 dB on the model (``make records``). At 4 kHz and typical, copies of
the thd deck with B and OUT saved gave a second harmonic of -43.1 dBc at node
B and -31.0 dBc at OUT on transistors, against -49.2 and -48.5 dBc on the
model, so the buffer's term was missing and the filter conveyors' term was
low.

A deck of the buffer alone (75 mV on Y about VCM, 2 pF and the well
estimates on X), run by hand at typical, separated three effects. Each comes
from the replica bias and the non-tailed pair, and each applies to the
filter conveyor too.

1. VBP follows Y with a gain of -0.216 below a pole near 10 kHz, and the
   hold cmim and the gate-to-well capacitances couple it to Y by about
   +0.15 above. The pair current therefore swings with Y above a few kHz.
   Pushing 1 nA into VBP (about 7 mV) shows that the follower's lag at low
   frequency grows e-fold for every 39 mV that VBP rises, so the error that
   carries the Miller and load currents is modulated. Holding VBP on its
   low-frequency path with a 1 mS source on the node takes a part of
   -52.4 dB out of the second harmonic at 1 kHz.
2. With VBP held so, the pair still gives -53.6, -46.2 and -36.3 dB at 1, 2
   and 4 kHz. The replica holds M1's current, so the error is carried by M2
   alone and the pair's output current is exponential in it rather than odd.
   Its well voltage per e-fold (0.18 V) is the gate slope of item 1 over the
   replica's gain.
3. The buffer's response has a second pole near 70 kHz, and at slow, with
   more pair current, the two poles are complex. The one pole fitted to the
   magnitude left the lag at 1 kHz 20 % short, and with it the modulated
   error.

The follower speed also moves with Y at rest, by about -0.7 per volt in the
buffer. Every term is now in the model, fitted per corner from the conveyor
alone with VBP probed and moved through its flattened node name, and the Y
slope is taken after the part that the model's other terms already give. The
buffer alone on the model reads -51.8, -41.5 and -30.6 dB at 1, 2 and 4 kHz
against -52.3, -41.8 and -30.4 dB on transistors, with the phase of the
second harmonic within 2 degrees. The model filter (``make records``) now
reads -55.0, -39.3 and -30.9 dB at typical, -50.5, -45.2 and -32.9 dB at slow
and -41.5, -34.6 and -28.5 dB at fast at 1, 2 and 4 kHz. The model bench
reads +0.22, +0.23 and +0.11 % at typical, slow and fast.
With the buffer's replica at 10 nA the refitted model reads -59.2, -43.5 and
-35.0 dB at typical, -48.5, -51.8 and -37.8 dB at slow and -42.6, -36.7 and
-31.1 dB at fast (``make records`` on revision f1af9fe), within 1.8 dB of
the thd bench of the sign-off run on the same revision at every point.

With the earlier buffer, at slow and 2 kHz the model was 3.1 dB above the
thd bench. Node B agrees in
size and lags by about 25 degrees, and the filter conveyor run alone as
CCII1 shows an error at twice the tone 2.8 dB low and 28 degrees late, with
the missing part nearly in phase with the square of Y. This is listed and
not mended, and with the present buffer it leaves 1.8 dB.
