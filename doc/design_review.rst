Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below is a case that failed in the
first plan, with the fix that the plan took and the bench or run that now
covers it. Figures are from the schematic of this revision, from
``signoff sim signoff/ledgelowpass.toml BENCH --corner CORNER``, at the reset
code 13 unless a row says otherwise. Corners are given as typical, slow and
fast.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage and figure
   * - DR-1
     - A buffer built as the filter cell at half current drives 2.2 pF with its
       output pole beside its crossover, so its margin falls to 26 to 54 deg,
       and compensating it costs rejection at 16 kHz.
     - high
     - The buffer is a cell of its own (ccii_buffer) with 2 x 16 nA of output
       current and a 0.6 pF Miller capacitor. The function rows bound the
       rejection from below only.
     - loop bench, pm_buffer 78.7, 82.0 and 76.7 deg. top bench, rejection
       23.9 dB at typical. The step into 2 pF at slow has not been run.
   * - DR-2
     - With the buffer's Z joined to X, M4 drives OUT around the Tian probe,
       the probe reads (T/2)/(1+T/2) and pm_buffer can never be read.
     - high
     - The buffer's Z joins XD. OUT, its load, the wells and the Miller
       capacitor stay on X.
     - loop bench, buffer loop gain 78.8 dB at 1 Hz with one falling crossing
       at 38.5 kHz (typical).
   * - DR-3
     - VCM from a single diode sits 57 to 125 mV off VDD/2 at the extreme
       corners, and the VBP replica then sets stage-1 currents between 0.35
       and 1.8 times their value.
     - high
     - VCM is VDD/2 by symmetry from two matched well-tied PMOS diodes with a
       cmim filter capacitor, and IN is centred on it.
     - bias bench, own row vcm at all nine supply and temperature points of
       each corner: within 0.67, 2.09 and 0.24 mV. Stage-1 currents 14.8 to
       14.9, 15.1 to 15.8 and 13.9 to 14.3 nA at the corners' own points.
   * - DR-4
     - Follower lag raises Q and the cutoff by about 8 %, so the fast corner
       needs more capacitance than code 31 gives.
     - high
     - R1 and R2 are 15 and 14 equal rppd units. The bank range was
       re-centred on the measured untrimmed cutoff.
     - trim bench at 27 C and 0.5 V: -0.2 %, -20.0 % and +32.4 % at code 13.
       With 34 fixed units and 8.87 um units the slow corner needs code 4
       (10.6 % to spare) and the fast corner code 28 (4.5 % to spare). The
       flag for a picked code of 0 or 31 waits for the model (pending).
   * - DR-5
     - Noise did not close: gmb is a quarter of gm, each Z output has four
       noisy devices and flicker noise was left out, which gives 208 uVrms at
       70 C.
     - high
     - Stage 1 at 16 nA a side in the filter conveyors with pair and mirror
       devices of 100 um2 or more.
     - noise bench: 210.7, 228.1 and 204.3 uVrms. Missed at every corner and
       pending. The buffer (136 uVrms) and CCII1 (126 uVrms) dominate.
   * - DR-6
     - CCII1's 25 nA class-A sink is below the 26.4 nA peak X current at the
       low rppd corner and 70 C, so M3 cuts off and Z1 clips.
     - medium
     - R near 5 Mohm and class-A near 26 nA, so M3 keeps 20 % of its current.
     - swing bench, own row class_a_headroom: 19.1, 34.2 and 13.5 %. Missed
       at typical and fast (CCII1 near 6 kHz) and pending. The sinks carry
       23.1 nA at typical, under the planned 26 nA.
   * - DR-7
     - Forward-biased source junctions of wide M3 and M4 pour 0.6 to 1.1 nA
       into X at 70 C and 0.55 V, which alone gives THD of -43 to -39 dB.
     - high
     - M3 and M4 stay narrow (10 um each here) with a long channel.
     - thd bench: -36.1, -34.7 and -30.6 dB. Missed at every corner and
       pending. Extracted runs wait for the layout.
   * - DR-8
     - The supply budget had no room once the bias had four branches.
     - medium
     - Budget redone branch by branch, 254 nA at typical.
     - top bench, 244.1 nA at typical. The bias bench prints every branch.
   * - DR-9
     - The cutoff budget left out the model's error, yet the code is picked
       on the model.
     - medium
     - Model error budgeted at 1 %.
     - pending: the model and its bench are not built.
   * - DR-10
     - With TRIM from a kit inverter, no run shows trim_reg delivering the
       reset code from power-up, and a late VDDD or an early RST_N release
       can leave any code.
     - medium
     - trim_reg's gate netlist drives TRIM in the top bench, and RST_N is
       held low through both supply ramps.
     - pending: trim_reg is not built. The top bench ramps VDDD after VDD
       and drives TRIM from kit inverters at VDDD.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Finding
     - Status
   * - trim_reg LATCH edge
     - The plan did not say whether an edge with LATCH high also shifts.
       Either reading loads a wrong code on one host sequence, which moves
       the cutoff by about 23 %.
     - Not built. The rule is in the trim register description (an edge
       with LATCH high copies the five bits already held and does not shift,
       so a load takes six edges) and on the pending list with a check of
       TRIM and the SDO read-back.
   * - Loop bench with the filter loop closed
     - With Y1 tied to B, the filter loop closes around CCII1's probe. The
       loop gain then crosses unity first near 2.4 kHz with a phase of
       +110 deg, a margin of 70 deg that any follower would show. The same holds for CCII2,
       whose loop gain read -38.6 dB at 1 Hz with two crossings.
     - Fixed. In both filter copies of the loop bench Y1 is held at its
       operating point through 1 GH to B and 1 F to ground, and the margin
       is taken at the last falling crossing. CCII1 now reads 46.6 dB at
       1 Hz and 110.2 deg at 51 kHz, CCII2 69.2 dB and 110.3 deg at 45 kHz
       (typical).
