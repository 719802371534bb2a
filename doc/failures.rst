Design failures
===============

Each entry gives what failed, the cause found and the fix. Figures come from
the schematic, at the corner named, from the bench named.

Mirror diode out of saturation
------------------------------

The first conveyor had a single 10 um by 10 um NMOS diode in its stage-1
mirror. At 16 nA it sat at 66 mV, under four thermal voltages, while the
other side of the mirror (M7) sat at 240 mV. The two sides then copied with
different gains, which gave a 27 mV offset from Y to X and a follower gain of
1.08 at typical. The whole circuit lost 1.5 dB in the passband (ac bench,
typical).

The mirror became a series stack of narrow devices. Four devices of 5 um by
10 um were enough at typical (153 mV, offset 2.6 mV) but left the diode at
82 mV at the fast corner (ff, 70 C), where the offset came back at 17 mV. The
mirror is now eight devices of 2 um by 10 um a side (1.5 um in the buffer),
which holds the diode at 164 mV at the fast corner and 228 mV at typical.

Z output resistance
-------------------

With one 2.2 um by 10 um sink and class-A devices of 4 um by 4 um, the Z
output had 61 Mohm and the class-A drains loaded X with the same. Nodes A
and B were then too lossy to hold the DC gain, and the passband gain was
-1.4 dB at typical (ac bench). The current from Z was also 8 % above the
current into X.

Each sink became eight 2.2 um by 10 um devices in series, with the bias
diode and the VBP replica stacked the same way so that the mirror ratios
hold. The Z output is now 420 Mohm at typical, 340 Mohm at slow and 500 Mohm
at fast (conveyor alone, Z swept by 100 mV), and the passband gain is
-0.20 dB at typical.

Buffer peaking into 2 pF
------------------------

With the filter cell's 0.3 pF Miller capacitor, the buffer peaked by 3 dB at
20 kHz into its 2 pF load (buffer alone, typical). The capacitor is now
0.6 pF, which leaves 0.35 dB of peaking and a 23 kHz bandwidth.

Shared VBP carried the stopband into the output
-----------------------------------------------

Above the cutoff, X1 follows IN rather than B, because the CCII1 follower
runs out of loop gain and R1 drives X1. X1 is the well of M2 in CCII1, and
the gate-to-well capacitance of M2 put that swing on VBP. The buffer's pair
shared VBP, so the output at 32 kHz sat 21 dB above node B, and the 16 kHz
tone was 2.4 dB above it (ac bench, typical). A 2 pF decoupling capacitor on
VBP reduced the effect and 20 pF removed it.

The bias cell now has a second replica branch, and CCII1 has a VBP of its own
(VBP1), while CCII2 and the buffer share VBP2. The output then follows node
B at 16 kHz, and the second branch adds about 16 nA.

Class-A gate headroom at the slow corner
----------------------------------------

Class-A devices made of two 4 um by 10 um PMOS in series needed 376 mV of
source-to-gate voltage at ss, 0 C and 0.45 V. N1 fell to 80 mV, which pushed
the mirror output device out of saturation, and the CCII1 follower gain
dropped to 0.82 (conveyor alone, slow). M3 and M4 are now single 10 um by
10 um devices. N1 sits at 131 mV at slow and the follower gain is 0.978
there. Wider devices were tried and rejected, because their gate capacitance
on N1 halved the follower bandwidth (14 kHz at 20 um).

Trim switch leakage
-------------------

A thin-oxide NMOS (sg13_lv_nmos) switch leaks 0.37 Gohm when off at ff and
70 C (minimum length), and leaks more at longer channels, from 17 Mohm at
1 um to 28 Mohm at 4 um. An off switch would then leave part of its unit
connected. The switches are thick-oxide sg13_hv_nmos devices (over 19 Gohm
off), driven from VDDD. This departs from the specification's sg13_lv
devices for this one use.

Untrimmed spread wider than planned
-----------------------------------

The plan expected about 20 % of untrimmed spread. The trim bench at the
reset code, 27 C and 0.5 V measured -0.2 % at typical, -20.0 % at slow and
+32.4 % at fast. The fast corner needs more capacitance than the planned
range (0.74 to 1.36 of nominal) holds. The bank was re-centred: 34 fixed
units of 8.87 um square and binary parts of 1 to 16 units, with code 13 as
the typical centre. The slow corner then needs code 4 (10.6 % to spare above
code 0) and the fast corner code 28 (4.5 % to spare below code 31).

Open: passband loss at the fast corner
--------------------------------------

At ff, 70 C and 0.55 V the passband gain is -0.62 dB (ac bench, fast),
beyond the -0.5 dB limit. The source junctions of the wells' PMOS devices are
forward-biased by VDD minus the signal, about 0.275 V. The kit gives 13 pA
for each micrometre of width at that bias, so a 10 um device pours 133 pA
into its well, where the plan budgets 50 pA a well. The X1 well holds M2, M3
and M4 (30 um), and node B carries the Y wells of CCII1 and the buffer. The
junction conductance at X1 and B adds a loss path of about 70 Mohm beside
R1. Narrower pair devices would cut it at the cost of flicker noise. The row
stays pending.

Open: cutoff drift over temperature
-----------------------------------

At the reset code the cutoff rises by 5.9 % from 27 C to 70 C at typical and
by 11 % at fast (trim bench). rppd alone would move it by -0.7 %. The cause
is not isolated yet. The junction conductance at X1, which grows with
temperature, is the first suspect. The cutoff row stays pending until the
model exists and the drift is budgeted again.
