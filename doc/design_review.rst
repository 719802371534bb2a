Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below is a case that failed in the
first plan, with the fix that the plan took and the bench or run that now
covers it. Figures are from ``signoff run signoff/ledgelowpass.toml``
on this revision, with the filter conveyors and the bank extracted from their
layouts and the buffer and bias cell from their schematics. The passband,
noise and THD rows are taken at the code that the model pick gives for the
corner (14, 5 and 29), and the other rows at the reset code 14 unless a row
says otherwise. Corners are given as typical, slow and fast.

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
       current, a 29 nA pair and a 1.4 pF Miller capacitor. The function rows
       bound the rejection from below only.
     - loop bench, pm_buffer 61.9, 62.7 and 63.5 deg. top bench, rejection
       24.6 dB at typical. The step into 2 pF at slow has not been run.
   * - DR-2
     - With the buffer's Z joined to X, M4 drives OUT around the Tian probe,
       the probe reads (T/2)/(1+T/2) and pm_buffer can never be read.
     - high
     - The buffer's Z joins XD. OUT, its load, the wells and the Miller
       capacitor stay on X.
     - loop bench, buffer loop gain 75.2 dB at 1 Hz with one falling crossing
       at 55.6 kHz (typical).
   * - DR-3
     - VCM from a single diode sits 57 to 125 mV off VDD/2 at the extreme
       corners, and the VBP replica then sets stage-1 currents between 0.35
       and 1.8 times their value.
     - high
     - Each conveyor sets its own VBP from a replica whose well sits on its Y
       input, so the pair current does not depend on VCM. VCM comes from two
       well-tied PMOS diodes whose W/L differ sixteen-fold, which places it
       n kT/2q ln 16 above VDD/2 (see R2-1), with a 5 pF cmim filter.
     - bias bench, own row vcm against that design value (n = 1.2) at all
       nine supply and temperature points of each corner: -4.5 to +12.0 mV.
       Buffer pair currents 24.9, 27.0 and 21.9 nA at the corners' own
       points. top bench, own row vcm_settled: VCM moves 1.4 mV in the
       millisecond before the tones at slow.
   * - DR-4
     - Follower lag raises Q and the cutoff by about 8 %, so the fast corner
       needs more capacitance than code 31 gives.
     - high
     - R1 and R2 are 15 and 14 equal rppd units. The bank range was
       re-centred on the measured untrimmed cutoff.
     - trim bench at 27 C and 0.5 V: +0.5 %, -19.3 % and +30.3 % before
       trim. With 30 fixed units the picked codes are 14, 5 and 29. The
       bench fails a pick of 0 or 31.
   * - DR-5
     - Noise did not close: gmb is a quarter of gm, each Z output has four
       noisy devices and flicker noise was left out, which gives 208 uVrms at
       70 C.
     - high
     - Stage 1 at 16 nA a side in the filter conveyors with pair and mirror
       devices of 100 um2 or more.
     - noise bench at the picked codes: 191.4, 194.0 and 196.8 uVrms, met.
       At the reset code the slow corner read 201.5 uVrms after eight
       recorded attempts (doc/failures.rst). The two filter conveyors and
       the buffer dominate.
   * - DR-6
     - CCII1's 25 nA class-A sink is below the 26.4 nA peak X current at the
       low rppd corner and 70 C, so M3 cuts off and Z1 clips.
     - medium
     - R near 5 Mohm and class-A near 26 nA, so M3 keeps 20 % of its current.
     - swing bench, own row class_a_headroom: 32.1, 40.4 and 20.9 %, read
       about 3 points low at fast by the bench's sink reference. The sinks
       carry 28 nA at every corner.
   * - DR-7
     - Forward-biased source junctions of wide M3 and M4 pour 0.6 to 1.1 nA
       into X at 70 C and 0.55 V, which alone gives THD of -43 to -39 dB.
     - high
     - M3 and M4 stay at 10 um with a long channel. That alone failed: the
       first cut gave -31.9 dB at fast, because every well that follows
       node B (the Y and X wells of CCII1 and the Y well of the buffer, 0.84
       nA together) feeds R1. The fix raises VCM about 40 to 60 mV above
       VDD/2 and takes 6.5 um of well edge off node B (doc/failures.rst).
     - thd bench at the picked codes: -53.9, -46.3 and -41.3 dB, extracted.
       The plan's -46 dB is not reached at fast.
   * - DR-8
     - The supply budget had no room once the bias had four branches.
     - medium
     - Budget redone branch by branch, 254 nA at typical.
     - top bench, 294.4 nA at typical, 2 % under the limit and above the
       revised plan's 280 nA, after the buffer pair was raised for noise.
       The bias bench prints the branches of the buffer and bias cell.
   * - DR-9
     - The cutoff budget left out the model's error, yet the code is picked
       on the model.
     - medium
     - Model error budgeted at 1 %. The trim bench picks the code on the
       Verilog-A model filter, fitted to cell runs at 27 C and 0.5 V for the
       corner's process.
     - model bench, row model_agreement: +0.27, +0.25 and -0.05 %, the model
       filter against the extracted conveyors and bank at each corner's own
       supply and temperature, at the code that the model picks there (14, 3
       and 31). trim bench: the model picks 14, 5 and 29, the codes that the
       transistors picked, and the cutoff row reads -6.4 to +3.0 % and the
       mismatch row -3.9 to +3.2 % (16 samples). The fault z_copy_wider (Z
       copy M4 drawn 12 um against 10 um for M3) moves the fitted Z gain from
       1.00 to 1.19 and the model's pick at typical from 14 to 31, and the
       top bench catches it (rejection 21.5 dB against 24.6 dB clean).
   * - DR-10
     - With TRIM from a kit inverter, no run shows trim_reg delivering the
       reset code from power-up, and a late VDDD or an early RST_N release
       can leave any code.
     - medium
     - trim_reg's gate netlist drives TRIM in the top bench, and RST_N is
       held low through both supply ramps.
     - top bench, own rows trim_reset and trim_load, with trim_reg as its
       Yosys gate netlist in the kit's cell SPICE at VDDD. VDD ramps over
       the first 0.1 ms, VDDD from 0.2 to 0.3 ms, and RST_N is released at
       0.4 ms. At 3.5 ms TRIM reads the reset code 14 and SDO reads 0 at
       typical, slow and fast. After the tones code 17 is shifted in and
       latched, and TRIM and the SDO read-back both give 17 at each corner.
       Icarus reset test (logic bench): 0 unknown or floating outputs in
       174 checks each on the RTL and on the gate netlist with the kit's
       cell models, with the clock stopped and running.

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
     - Fixed in trim_reg: an edge with LATCH high copies the five bits
       already held and does not shift, so a load takes six edges. The logic
       bench checks TRIM and the SDO read-back after every load, 0 failures
       in 465 checks each on the RTL and on the gate netlist. The planted
       fault trim_reg_latch_shifts, an edge that also shifts, gives 52
       failures on each.
   * - Loop bench with the filter loop closed
     - With Y1 tied to B, the filter loop closes around CCII1's probe. The
       loop gain of the first cut then crossed unity first near 2.4 kHz with
       a phase of +110 deg, a margin of 70 deg that any follower would show.
       The same held for CCII2, whose loop gain read -38.6 dB at 1 Hz with
       two crossings.
     - Fixed. In both filter copies of the loop bench Y1 is held at its
       operating point through 1 GH to B and 1 F to ground, and the margin
       is taken at the last falling crossing. The filter margins that it
       gives are withdrawn (next row).
   * - Filter follower margins
     - pm_ccii1 and pm_ccii2 are read between XD and X, a break that the
       Miller capacitor bypasses, so the figure is not the follower loop's
       phase margin.
     - Withdrawn. At M2's bulk: 63 to 69 deg, scratch copies.

   * - Passband at ss, 0.55 V and 70 C
     - Source junctions in the wells on B and X1 draw 307 pA through R1:
       -0.539 dB against -0.5 dB.
     - Open: row passband_range pending; three attempts failed (failures
       record).

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage and figure
   * - R2-1
     - VCM as a ratio of VDD (0.6 VDD) leaves CCII2's Z copy 105 mV at 70 C
       and 0.45 V, and a tenfold cut of the well current by the common mode
       alone needs 125 mV less forward bias.
     - high
     - A fixed drop from a current-set source was tried and failed on noise
       (R times 10 nA, 211 uVrms at typical) and on spread (a PMOS diode,
       0.28 V at slow and 0.15 V at fast). VCM is instead VDD/2 plus a
       PTAT offset of about 40 mV from an asymmetric divider, and the well
       edge on node B was cut by 6.5 um.
     - thd bench at fast -41.3 dB. Crossings ff and ss at 70 C and 0.45 V
       are recorded in doc/crossings.rst, where THD misses.
   * - R2-2
     - R1 below R2 gives Q = 0.97 and 1.1 dB of peaking that the code
       cannot trim.
     - high
     - Lever dropped.
     - none needed
   * - R2-3
     - A three-over-two diode stack carries 0.85 pA at ss, 0 C and 0.45 V
       and settles in 0.3 s.
     - high
     - The divider keeps two diodes, the upper one wide and short, and
       carries 0.2 nA at slow. The top bench starts its tones 4 ms after
       power-up.
     - top bench, own row vcm_settled: 1.4 mV at slow.
   * - R2-4
     - One target offset cannot centre every corner, and the mismatch row
       takes the whole offset.
     - medium
     - No target offset. The pick aims at 4 kHz.
     - trim bench, rows cutoff (-6.2 to +3.5 %) and cutoff_mismatch
       (-3.6 to +3.6 %, 16 samples).

Findings on the plan for margins and drawn blocks
-------------------------------------------------

Once every block of the specification was built, the plan was revised again
for the trimmed part, the margins beyond the three corners, the budgets, the
remaining layout and a fourth-order channel. One reviewer read it with the
specification and the project's files, by hand, and every finding below was
fixed in the plan. No limit was eased. Three of the five findings have no
run yet, as their rows say.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage and figure
   * - R3-1
     - A systematic budget of 4 % beside a mismatch sigma of 1.6 % adds up
       to 8.8 % against the 7 % limit. The worst of 16 seeded samples sits
       3.9 points under their mean, so a slow corner at the 4 % target
       would read -7.9 %. The code step at slow (2.5 % at code 5) and the
       model's error leave no room even once the cold loss at slow is gone.
     - high
     - Mismatch sigma of 1.0 % at every corner (3 sigma 3 %), bought with
       channel length on the devices with the largest shares of the spread
       (the Z copies M3 and M4, then the replica), not with width, which
       adds well edge on node B. The systematic part (pick residual, model
       error and drift over supply and temperature) stays within 4 %.
     - trim bench: rows cutoff_mismatch and cutoff_sigma at every corner
       at the corner's own supply and temperature (16 samples), row cutoff
       at every supply and temperature, and the drift from the pick point
       (fc_drift_pct) printed for every run. On revision d26829d (Z copies
       14 um by 7 um, W/L 2) cutoff_mismatch is met at every corner (-6.66 %
       worst, at slow) and the mismatch-free cutoff stays within -2.56 to
       +2.57 % at every supply and temperature, but sigma reads 1.55, 1.66
       and 1.37 % at typical, slow and fast, and cutoff_sigma is on the
       pending list. The shares, the causes of the drift, six attempts and
       why 1.0 % is out of reach in this topology (CCII1's Z copies cannot
       grow without thd at fast) are in the failures record, so the item is
       open.
   * - R3-2
     - Every tighter target needed current while the supply target took
       9.4 nA away. Noise at 190 uVrms needs about 25 nA more, class-A
       headroom at 25 % needs 3 to 6 nA (300.4 nA in all), and the buffer's
       phase margin already misses 60 deg at a held-out crossing.
     - medium
     - Targets that no free lever reaches go back near the specification's
       figures. The supply current stays under 300 nA, and every change
       names its cost in nA.
     - top bench, row supply_current: 298.4 nA at typical in the run on
       revision f1af9fe, where the buffer's replica at 10 nA takes 5.2 nA
       and its pair gives back 1.3 nA. Noise at the picked code reads
       191.8, 194.3 and 196.8 uVrms at the three corners in that run. The
       noise, loop and swing rows at the crossings (Crossings, made on
       revision ee8cb75 at the code picked for each crossing) reach
       211.6 uVrms at slow_hot_low, 210.5 uVrms at fast_wcs and
       201.7 uVrms at fast_hot_low, 58.19 deg of buffer margin at slow_bcs
       and 23.69 % of class-A headroom at fast_cold_high. Row noise_range,
       at every supply and temperature of each corner, misses at 7 of 27
       points, at worst 211.6 uVrms at slow, 0.45 V and 70 C (run on
       revision d13f6c2). These noise cases are in the failures record and
       not mended.
   * - R3-3
     - In a fourth-order channel with one buffer at OUT, the second
       section's R1 loads node B of the first (-13.7 dB at 4 kHz with ideal
       conveyors). With a follower between the sections, a high-Q section
       with C2 = 2 C1 drives CCII1's X to 25 nA against 28 nA sinks and
       swings A2 by 148 mV, which leaves Z1's copy 40 to 62 mV.
     - high
     - A follower conveyor sits between the sections. In the high-Q section
       the bank is joined with A and B swapped (C1 = 2 C2), so R2/R1 is
       0.854 and the X current stays near 13 nA.
     - No run yet, because the fourth-order channel is not built.
   * - R3-4
     - In a drawn macro the well estimates on B, X1 and X2 sit on no pin.
       Left in the schematic they fail LVS. Taken out, they remove 110 fF
       from node B (0.7 % of cutoff at slow) and the X loads that set the
       follower lag.
     - medium
     - The macro's extracted netlist gets the capacitance of each
       bulk-driven well, computed from its drawn area and perimeter, as the
       kit's cparasitic devices, which netgen leaves out of LVS. The macro
       signs off on that netlist.
     - No run yet, because the macro is not drawn.
   * - R3-5
     - Every bench drives IN from VCM exactly. At fast THD worsens by about
       0.16 dB for every mV that the driver's common mode sits under VCM,
       so a driver 8 to 10 mV low fails the THD row, and at 70 C and 0.45 V
       no range is left.
     - medium
     - An input common-mode range of at least plus or minus 20 mV about VCM,
       with THD held at both of its ends at every corner, in rows of the
       project's own. The datasheet states the range and the THD at its
       ends.
     - thd bench, rows thd_cm_low and thd_cm_high at every corner and
       thd_cm_low_range and thd_cm_high_range at 0.45 and 0.55 V and 0 and
       70 C of the slow and fast corners. In the run on revision f1af9fe
       the high end holds at every corner (-40.17 dB at slow), the low end
       reads -38.66 dB at fast, and at 70 C the range rows read -37.81 dB
       (ss, 0.55 V, 20 mV low) and -30.80 dB (ss, 0.45 V, 20 mV high). The
       three missed rows are pending. The failures record gives the split
       by node and mechanism, the window of VDD - VCM that each point
       allows, and why VCM's VDD/2 law cannot place node B in it at both
       supplies.