Design failures
===============

Each entry gives what failed, the cause found and the fix. Figures come from
the schematic, from the bench named, at the corner named. Where a figure came
from a bench deck rerun by hand with edited cells, the entry says so.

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
up to 46 deg of margin (CCII1 at 63 deg at typical), so each cell holds its
VBP to VDD with 1 pF.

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

Open: noise at the slow corner
------------------------------

Input noise is 195.0 uVrms at typical and 178.4 uVrms at fast, but
224.6 uVrms at slow (noise bench). At slow the shares are CCII1 142, CCII2
119, the buffer 119 and VCM 42 uVrms. Most of it is thermal noise of the
weak-inversion devices, referred through gmb, which is only about a quarter
of gm, so the noise power falls only with more current. Three attempts were
recorded (noise bench rerun by hand with edited cells):

1. Buffer pair from 12 to 24 nA, with the replicas in place and a 1.2 pF
   Miller capacitor: slow 231.9 to 208.1 uVrms. Kept, once short mirrors
   had restored its margin.
2. Filter pairs from 16 to 24 nA as well: slow 199.4 uVrms, but with the
   long mirrors of the time the filter margins fell to 30 to 35 deg, and
   with short mirrors a 20 nA pair already took the supply current to
   296 nA of 300. Not kept.
3. Mirror areas four times larger: slow 202.9 uVrms, but the longer mirror
   pole took the buffer margin to 49 deg at fast. Not kept.

With the pairs at 15.7 nA and 23.1 nA the row stays pending at
224.6 uVrms.

Open: distortion and passband at the fast corner
------------------------------------------------

At ff, 70 C and 0.55 V, THD is -31.9 dB and the passband gain is -0.77 dB
(thd and ac benches). With CCII1 and the buffer made ideal the THD falls to
-59.6 dB, so both come from the conveyors whose input sits on node B. The
source-to-well junctions of M1, M2, M3 and M4 are forward-biased by VDD minus
the signal, about 0.275 V. The kit gives 13 pA for each micrometre of
device width at that bias, mostly at the gate edge, so it does not fall when
the source area and perimeter are set near zero (THD -31.8 dB that way). The
current grows fourfold for every 75 mV that X falls, is not copied to Z, and
flows through R1, which gives both the loss and the second harmonic. The
plan budgets 50 pA a well, and the X1 well holds 30 um of devices. Narrower
class-A devices barely helped (-32.9 and -33.5 dB) and broke the slow
corner. Both rows stay pending.
