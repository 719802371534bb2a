Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below is a case that failed in the
first plan, with the fix that the plan took and the bench or run that now
covers it. Figures are from the schematic of this revision, from
``signoff sim signoff/ledgelowpass.toml BENCH --corner CORNER``, at the reset
code 12 unless a row says otherwise. Corners are given as typical, slow and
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
     - The buffer is a cell of its own (ccii_buffer) with 2 x 14 nA of output
       current, a 24 nA pair and a 1.2 pF Miller capacitor. The function rows
       bound the rejection from below only.
     - loop bench, pm_buffer 65.3, 72.0 and 58.5 deg. top bench, rejection
       25.2 dB at typical. The step into 2 pF at slow has not been run.
   * - DR-2
     - With the buffer's Z joined to X, M4 drives OUT around the Tian probe,
       the probe reads (T/2)/(1+T/2) and pm_buffer can never be read.
     - high
     - The buffer's Z joins XD. OUT, its load, the wells and the Miller
       capacitor stay on X.
     - loop bench, buffer loop gain 75.6 dB at 1 Hz with one falling crossing
       at 50.4 kHz (typical).
   * - DR-3
     - VCM from a single diode sits 57 to 125 mV off VDD/2 at the extreme
       corners, and the VBP replica then sets stage-1 currents between 0.35
       and 1.8 times their value.
     - high
     - VCM is VDD/2 by symmetry from two matched well-tied PMOS diodes with a
       cmim filter capacitor, and IN is centred on it. Each conveyor now
       sets its own VBP from a replica whose well sits on its Y input, so
       the pair current no longer depends on VCM.
     - bias bench, own row vcm at all nine supply and temperature points of
       each corner: within 0.28, 0.88 and 0.10 mV. Filter stage-1 currents
       15.7, 12.7 to 13.1 and 17.7 to 18.2 nA at the corners' own points.
   * - DR-4
     - Follower lag raises Q and the cutoff by about 8 %, so the fast corner
       needs more capacitance than code 31 gives.
     - high
     - R1 and R2 are 15 and 14 equal rppd units. The bank range was
       re-centred on the measured untrimmed cutoff.
     - trim bench at 27 C and 0.5 V: -0.4 %, -17.4 % and +23.9 % at code 12.
       With 34 fixed units and 8.87 um units the slow corner needs code 4
       (11.7 % to spare) and the fast corner code 23 (14.1 % to spare). The
       flag for a picked code of 0 or 31 waits for the model (pending).
   * - DR-5
     - Noise did not close: gmb is a quarter of gm, each Z output has four
       noisy devices and flicker noise was left out, which gives 208 uVrms at
       70 C.
     - high
     - Stage 1 at 16 nA a side in the filter conveyors with pair and mirror
       devices of 100 um2 or more.
     - noise bench: 195.0, 224.6 and 178.4 uVrms. Missed at slow and
       pending after three recorded attempts. CCII1 (142 uVrms), CCII2 and
       the buffer (119 uVrms each) dominate at slow.
   * - DR-6
     - CCII1's 25 nA class-A sink is below the 26.4 nA peak X current at the
       low rppd corner and 70 C, so M3 cuts off and Z1 clips.
     - medium
     - R near 5 Mohm and class-A near 26 nA, so M3 keeps 20 % of its current.
     - swing bench, own row class_a_headroom: 30.0, 42.6 and 20.9 %. The
       sinks carry 27.0 nA at typical.
   * - DR-7
     - Forward-biased source junctions of wide M3 and M4 pour 0.6 to 1.1 nA
       into X at 70 C and 0.55 V, which alone gives THD of -43 to -39 dB.
     - high
     - M3 and M4 stay narrow (10 um each here) with a long channel.
     - thd bench: -46.3, -45.0 and -31.9 dB. Missed at fast and pending.
       The gate-edge part of the junction current scales with device width
       and is 13 pA/um at 70 C, so the 50 pA budget a well is out of reach
       with these widths. Extracted runs wait for the layout.
   * - DR-8
     - The supply budget had no room once the bias had four branches.
     - medium
     - Budget redone branch by branch, 254 nA at typical.
     - top bench, 269.6 nA at typical, 10 % under the limit. The bias bench
       prints every branch.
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
       loop gain of the first cut then crossed unity first near 2.4 kHz with
       a phase of +110 deg, a margin of 70 deg that any follower would show.
       The same held for CCII2, whose loop gain read -38.6 dB at 1 Hz with
       two crossings.
     - Fixed. In both filter copies of the loop bench Y1 is held at its
       operating point through 1 GH to B and 1 F to ground, and the margin
       is taken at the last falling crossing. CCII1 now reads 43.7 dB at
       1 Hz and 100.0 deg at 89 kHz, CCII2 68.8 dB and 101.6 deg at 88 kHz
       (typical).
