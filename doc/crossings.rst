Crossings
=========

.. This file is written by crossings/crossings.py (make crossings). Edit the script, not this file.

The sign-off corners move process, passives, supply and temperature together. The
crossings below take them apart to the ends of the specification's ranges, and each
short bench of the project runs once at each of them, outside CI. The benches and rows
are those of signoff/ledgelowpass.toml, which the crossings configuration includes,
so the filter conveyors and the bank are simulated from their extracted layouts and
the buffer and the bias cell from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Crossing
     - Corner
     - Case
   * - slow
     - ss, 0 C, 0.45 V, res wcs, cap wcs
     - Slow and cold
   * - fast_hot_low
     - ff, 70 C, 0.45 V, res bcs, cap bcs
     - Fast and hot at low supply
   * - slow_hot_low
     - ss, 70 C, 0.45 V, res wcs, cap wcs
     - Slow and hot at low supply
   * - slow_cold_high
     - ss, 0 C, 0.55 V, res wcs, cap wcs
     - Slow and cold at high supply
   * - fast_cold_high
     - ff, 0 C, 0.55 V, res bcs, cap bcs
     - Fast and cold at high supply
   * - slow_bcs
     - ss, 0 C, 0.45 V, res bcs, cap bcs
     - Slow transistors with best-case passives
   * - fast_wcs
     - ff, 70 C, 0.55 V, res wcs, cap wcs
     - Fast transistors with worst-case passives

Each bench runs at the crossing's own supply and temperature, except where its rows
sweep them: the trim bench sweeps the cutoff rows and the bias bench sweeps the VCM row.
The trim, ac, noise and thd benches pick their code on the model at 27 C and 0.5 V for
the crossing's process and passives, as production would, and run at it. The top bench
keeps the reset code.
Mismatch rows are left out. Rows that the sign-off holds at typical only are judged
here too, and are marked so. A miss is in bold.

The figures were made on revision ee8cb75 by ``make crossings``, which runs

::

    signoff sim crossings/ledgelowpass.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/BENCH

for each crossing and each of the benches ac, thd, swing, loop, bias, trim, top, noise, 3 at a time.

Slow and cold (slow)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 16 22 18 18

   * - Bench
     - Row
     - Figure
     - Where
     - Limit
     - Result
   * - ac
     - passband
     - -0.3731 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - ac
     - passband_range
     - -0.5395 dB
     - temp=70 vdd=0.55 (9 values from -0.53945 to -0.28947, 1 outside)
     - at least -0.5, at most 0.2
     - **missed** (slow, fast row only)
   * - thd
     - thd
     - -46.69 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_4k
     - -38.08 dB
     - at the crossing
     - at most -40
     - **missed**
   * - thd
     - thd_cm_low
     - -50.56 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_cm_high
     - -40.17 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_range
     - -39.02 dB
     - temp=70 vdd=0.45 (4 values from -66.183 to -39.018, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - thd
     - thd_cm_low_range
     - -37.81 dB
     - temp=70 vdd=0.55 (4 values from -64.93 to -37.806, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - thd
     - thd_cm_high_range
     - -30.8 dB
     - temp=70 vdd=0.45 (4 values from -65.574 to -30.798, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - swing
     - class_a_headroom
     - 40.49 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_ccii2
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_buffer
     - 62.64 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - -2.363 mV
     - temp=0 vdd=0.5 (9 values from -2.3634 to 0.5519)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 2.604 %
     - temp=70 vdd=0.55 (9 values from -1.978 to 2.604)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -9.749 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - -17.46 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 308.7 nA
     - at the crossing
     - at most 300
     - **missed** (typical row only)
   * - top
     - function_typical
     - 26.31 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 26.31 dB
     - at the crossing
     - at least 18
     - met
   * - top
     - vcm_settled
     - 1.534 mV
     - at the crossing
     - at most 2
     - met
   * - top
     - trim_reset
     - 0
     - at the crossing
     - at most 0
     - met
   * - top
     - trim_load
     - 0
     - at the crossing
     - at most 0
     - met
   * - noise
     - noise
     - 194.3 uVrms
     - at the crossing
     - at most 200
     - met
   * - noise
     - noise_range
     - 211.6 uVrms
     - temp=70 vdd=0.45 (9 values from 189.96 to 211.58, 4 outside)
     - at most 200
     - **missed**

Missed here: thd_4k at -38.08 dB, noise_range at 211.6 uVrms. Codes picked at 27 C and 0.5 V for this process and passives: 3 (ac), 3 (thd), 3 (trim), 3 (noise).

The trim bench's cutoff at every supply and temperature, with the code picked for the
crossing's process and passives:

.. list-table::
   :header-rows: 1

   * - Supply
     - Temperature
     - Code
     - Cutoff against 4 kHz
     - Drift from 27 C and 0.5 V
   * - 0.4 V
     - 27 C
     - 3
     - -9.75 %
     - -9.39 %
   * - 0.45 V
     - 0 C
     - 3
     - -1.98 %
     - -1.59 %
   * - 0.45 V
     - 27 C
     - 3
     - -0.86 %
     - -0.47 %
   * - 0.45 V
     - 70 C
     - 3
     - +1.45 %
     - +1.85 %
   * - 0.5 V
     - 0 C
     - 3
     - -0.79 %
     - -0.39 %
   * - 0.5 V
     - 27 C
     - 3
     - -0.39 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 3
     - +1.89 %
     - +2.29 %
   * - 0.55 V
     - 0 C
     - 3
     - -1.01 %
     - -0.62 %
   * - 0.55 V
     - 27 C
     - 3
     - -0.60 %
     - -0.21 %
   * - 0.55 V
     - 70 C
     - 3
     - +2.60 %
     - +3.01 %

Fast and hot at low supply (fast_hot_low)
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 16 22 18 18

   * - Bench
     - Row
     - Figure
     - Where
     - Limit
     - Result
   * - ac
     - passband
     - -0.3657 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - ac
     - passband_range
     - -0.3877 dB
     - temp=70 vdd=0.55 (9 values from -0.38767 to -0.20447)
     - at least -0.5, at most 0.2
     - met (slow, fast row only)
   * - thd
     - thd
     - -40.52 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_4k
     - -32.97 dB
     - at the crossing
     - at most -40
     - **missed**
   * - thd
     - thd_cm_low
     - -45.31 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_cm_high
     - -32.04 dB
     - at the crossing
     - at most -40
     - **missed**
   * - thd
     - thd_range
     - -40.52 dB
     - temp=70 vdd=0.45 (4 values from -64.263 to -40.518)
     - at most -40
     - met (slow, fast row only)
   * - thd
     - thd_cm_low_range
     - -38.66 dB
     - temp=70 vdd=0.55 (4 values from -64.268 to -38.658, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - thd
     - thd_cm_high_range
     - -32.04 dB
     - temp=70 vdd=0.45 (4 values from -66.306 to -32.044, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - swing
     - class_a_headroom
     - 25.04 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_ccii2
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_buffer
     - 69.42 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - 12.03 mV
     - temp=70 vdd=0.55 (9 values from -4.4675 to 12.033)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 1.716 %
     - temp=70 vdd=0.55 (9 values from -0.2234 to 1.716)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - 0.788 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - 24.43 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 292.2 nA
     - at the crossing
     - at most 300
     - met (typical row only)
   * - top
     - function_typical
     - 21.74 dB
     - at the crossing
     - at least 22.9
     - **missed** (typical row only)
   * - top
     - function
     - 21.74 dB
     - at the crossing
     - at least 18
     - met
   * - top
     - vcm_settled
     - 0 mV
     - at the crossing
     - at most 2
     - met
   * - top
     - trim_reset
     - 0
     - at the crossing
     - at most 0
     - met
   * - top
     - trim_load
     - 0
     - at the crossing
     - at most 0
     - met
   * - noise
     - noise
     - 201.7 uVrms
     - at the crossing
     - at most 200
     - **missed**
   * - noise
     - noise_range
     - 201.7 uVrms
     - temp=70 vdd=0.45 (9 values from 178.22 to 201.75, 1 outside)
     - at most 200
     - **missed**

Missed here: thd_4k at -32.97 dB, thd_cm_high at -32.04 dB, noise at 201.7 uVrms, noise_range at 201.7 uVrms. Codes picked at 27 C and 0.5 V for this process and passives: 23 (ac), 23 (thd), 23 (trim), 23 (noise).

The trim bench's cutoff at every supply and temperature, with the code picked for the
crossing's process and passives:

.. list-table::
   :header-rows: 1

   * - Supply
     - Temperature
     - Code
     - Cutoff against 4 kHz
     - Drift from 27 C and 0.5 V
   * - 0.4 V
     - 27 C
     - 23
     - +0.79 %
     - +0.35 %
   * - 0.45 V
     - 0 C
     - 23
     - +0.05 %
     - -0.38 %
   * - 0.45 V
     - 27 C
     - 23
     - +0.58 %
     - +0.14 %
   * - 0.45 V
     - 70 C
     - 23
     - +1.44 %
     - +1.00 %
   * - 0.5 V
     - 0 C
     - 23
     - -0.09 %
     - -0.52 %
   * - 0.5 V
     - 27 C
     - 23
     - +0.43 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 23
     - +1.50 %
     - +1.06 %
   * - 0.55 V
     - 0 C
     - 23
     - -0.22 %
     - -0.65 %
   * - 0.55 V
     - 27 C
     - 23
     - +0.31 %
     - -0.12 %
   * - 0.55 V
     - 70 C
     - 23
     - +1.72 %
     - +1.28 %

Slow and hot at low supply (slow_hot_low)
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 16 22 18 18

   * - Bench
     - Row
     - Figure
     - Where
     - Limit
     - Result
   * - ac
     - passband
     - -0.4906 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - ac
     - passband_range
     - -0.5395 dB
     - temp=70 vdd=0.55 (9 values from -0.53945 to -0.28947, 1 outside)
     - at least -0.5, at most 0.2
     - **missed** (slow, fast row only)
   * - thd
     - thd
     - -39.02 dB
     - at the crossing
     - at most -40
     - **missed**
   * - thd
     - thd_4k
     - -35.84 dB
     - at the crossing
     - at most -40
     - **missed**
   * - thd
     - thd_cm_low
     - -45.77 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_cm_high
     - -30.8 dB
     - at the crossing
     - at most -40
     - **missed**
   * - thd
     - thd_range
     - -39.02 dB
     - temp=70 vdd=0.45 (4 values from -66.183 to -39.018, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - thd
     - thd_cm_low_range
     - -37.81 dB
     - temp=70 vdd=0.55 (4 values from -64.93 to -37.806, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - thd
     - thd_cm_high_range
     - -30.8 dB
     - temp=70 vdd=0.45 (4 values from -65.574 to -30.798, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - swing
     - class_a_headroom
     - 41.15 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_ccii2
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_buffer
     - 62.5 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - -2.363 mV
     - temp=0 vdd=0.5 (9 values from -2.3634 to 0.5519)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 2.604 %
     - temp=70 vdd=0.55 (9 values from -1.978 to 2.604)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -9.749 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - -17.46 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 304.9 nA
     - at the crossing
     - at most 300
     - **missed** (typical row only)
   * - top
     - function_typical
     - 26.54 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 26.54 dB
     - at the crossing
     - at least 18
     - met
   * - top
     - vcm_settled
     - 0 mV
     - at the crossing
     - at most 2
     - met
   * - top
     - trim_reset
     - 0
     - at the crossing
     - at most 0
     - met
   * - top
     - trim_load
     - 0
     - at the crossing
     - at most 0
     - met
   * - noise
     - noise
     - 211.6 uVrms
     - at the crossing
     - at most 200
     - **missed**
   * - noise
     - noise_range
     - 211.6 uVrms
     - temp=70 vdd=0.45 (9 values from 189.96 to 211.58, 4 outside)
     - at most 200
     - **missed**

Missed here: thd at -39.02 dB, thd_4k at -35.84 dB, thd_cm_high at -30.8 dB, noise at 211.6 uVrms, noise_range at 211.6 uVrms. Codes picked at 27 C and 0.5 V for this process and passives: 3 (ac), 3 (thd), 3 (trim), 3 (noise).

The trim bench's cutoff at every supply and temperature, with the code picked for the
crossing's process and passives:

.. list-table::
   :header-rows: 1

   * - Supply
     - Temperature
     - Code
     - Cutoff against 4 kHz
     - Drift from 27 C and 0.5 V
   * - 0.4 V
     - 27 C
     - 3
     - -9.75 %
     - -9.39 %
   * - 0.45 V
     - 0 C
     - 3
     - -1.98 %
     - -1.59 %
   * - 0.45 V
     - 27 C
     - 3
     - -0.86 %
     - -0.47 %
   * - 0.45 V
     - 70 C
     - 3
     - +1.45 %
     - +1.85 %
   * - 0.5 V
     - 0 C
     - 3
     - -0.79 %
     - -0.39 %
   * - 0.5 V
     - 27 C
     - 3
     - -0.39 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 3
     - +1.89 %
     - +2.29 %
   * - 0.55 V
     - 0 C
     - 3
     - -1.01 %
     - -0.62 %
   * - 0.55 V
     - 27 C
     - 3
     - -0.60 %
     - -0.21 %
   * - 0.55 V
     - 70 C
     - 3
     - +2.60 %
     - +3.01 %

Slow and cold at high supply (slow_cold_high)
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 16 22 18 18

   * - Bench
     - Row
     - Figure
     - Where
     - Limit
     - Result
   * - ac
     - passband
     - -0.2899 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - ac
     - passband_range
     - -0.5395 dB
     - temp=70 vdd=0.55 (9 values from -0.53945 to -0.28947, 1 outside)
     - at least -0.5, at most 0.2
     - **missed** (slow, fast row only)
   * - thd
     - thd
     - -66.18 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_4k
     - -37.99 dB
     - at the crossing
     - at most -40
     - **missed**
   * - thd
     - thd_cm_low
     - -64.93 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_cm_high
     - -65.57 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_range
     - -39.02 dB
     - temp=70 vdd=0.45 (4 values from -66.183 to -39.018, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - thd
     - thd_cm_low_range
     - -37.81 dB
     - temp=70 vdd=0.55 (4 values from -64.93 to -37.806, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - thd
     - thd_cm_high_range
     - -30.8 dB
     - temp=70 vdd=0.45 (4 values from -65.574 to -30.798, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - swing
     - class_a_headroom
     - 40.47 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_ccii2
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_buffer
     - 59.06 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - -2.363 mV
     - temp=0 vdd=0.5 (9 values from -2.3634 to 0.5519)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 2.604 %
     - temp=70 vdd=0.55 (9 values from -1.978 to 2.604)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -9.749 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - -17.46 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 312.1 nA
     - at the crossing
     - at most 300
     - **missed** (typical row only)
   * - top
     - function_typical
     - 25.78 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 25.78 dB
     - at the crossing
     - at least 18
     - met
   * - top
     - vcm_settled
     - 0 mV
     - at the crossing
     - at most 2
     - met
   * - top
     - trim_reset
     - 0
     - at the crossing
     - at most 0
     - met
   * - top
     - trim_load
     - 0
     - at the crossing
     - at most 0
     - met
   * - noise
     - noise
     - 190 uVrms
     - at the crossing
     - at most 200
     - met
   * - noise
     - noise_range
     - 211.6 uVrms
     - temp=70 vdd=0.45 (9 values from 189.96 to 211.58, 4 outside)
     - at most 200
     - **missed**

Missed here: thd_4k at -37.99 dB, noise_range at 211.6 uVrms. Codes picked at 27 C and 0.5 V for this process and passives: 3 (ac), 3 (thd), 3 (trim), 3 (noise).

The trim bench's cutoff at every supply and temperature, with the code picked for the
crossing's process and passives:

.. list-table::
   :header-rows: 1

   * - Supply
     - Temperature
     - Code
     - Cutoff against 4 kHz
     - Drift from 27 C and 0.5 V
   * - 0.4 V
     - 27 C
     - 3
     - -9.75 %
     - -9.39 %
   * - 0.45 V
     - 0 C
     - 3
     - -1.98 %
     - -1.59 %
   * - 0.45 V
     - 27 C
     - 3
     - -0.86 %
     - -0.47 %
   * - 0.45 V
     - 70 C
     - 3
     - +1.45 %
     - +1.85 %
   * - 0.5 V
     - 0 C
     - 3
     - -0.79 %
     - -0.39 %
   * - 0.5 V
     - 27 C
     - 3
     - -0.39 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 3
     - +1.89 %
     - +2.29 %
   * - 0.55 V
     - 0 C
     - 3
     - -1.01 %
     - -0.62 %
   * - 0.55 V
     - 27 C
     - 3
     - -0.60 %
     - -0.21 %
   * - 0.55 V
     - 70 C
     - 3
     - +2.60 %
     - +3.01 %

Fast and cold at high supply (fast_cold_high)
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 16 22 18 18

   * - Bench
     - Row
     - Figure
     - Where
     - Limit
     - Result
   * - ac
     - passband
     - -0.208 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - ac
     - passband_range
     - -0.3877 dB
     - temp=70 vdd=0.55 (9 values from -0.38767 to -0.20447)
     - at least -0.5, at most 0.2
     - met (slow, fast row only)
   * - thd
     - thd
     - -64.26 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_4k
     - -35.3 dB
     - at the crossing
     - at most -40
     - **missed**
   * - thd
     - thd_cm_low
     - -62.88 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_cm_high
     - -66.31 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_range
     - -40.52 dB
     - temp=70 vdd=0.45 (4 values from -64.263 to -40.518)
     - at most -40
     - met (slow, fast row only)
   * - thd
     - thd_cm_low_range
     - -38.66 dB
     - temp=70 vdd=0.55 (4 values from -64.268 to -38.658, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - thd
     - thd_cm_high_range
     - -32.04 dB
     - temp=70 vdd=0.45 (4 values from -66.306 to -32.044, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - swing
     - class_a_headroom
     - 23.69 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_ccii2
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_buffer
     - 68.22 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - 12.03 mV
     - temp=70 vdd=0.55 (9 values from -4.4675 to 12.033)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 1.716 %
     - temp=70 vdd=0.55 (9 values from -0.2234 to 1.716)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - 0.788 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - 24.43 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 294.1 nA
     - at the crossing
     - at most 300
     - met (typical row only)
   * - top
     - function_typical
     - 20.66 dB
     - at the crossing
     - at least 22.9
     - **missed** (typical row only)
   * - top
     - function
     - 20.66 dB
     - at the crossing
     - at least 18
     - met
   * - top
     - vcm_settled
     - 0 mV
     - at the crossing
     - at most 2
     - met
   * - top
     - trim_reset
     - 0
     - at the crossing
     - at most 0
     - met
   * - top
     - trim_load
     - 0
     - at the crossing
     - at most 0
     - met
   * - noise
     - noise
     - 178.2 uVrms
     - at the crossing
     - at most 200
     - met
   * - noise
     - noise_range
     - 201.7 uVrms
     - temp=70 vdd=0.45 (9 values from 178.22 to 201.75, 1 outside)
     - at most 200
     - **missed**

Missed here: thd_4k at -35.3 dB, noise_range at 201.7 uVrms. Codes picked at 27 C and 0.5 V for this process and passives: 23 (ac), 23 (thd), 23 (trim), 23 (noise).

The trim bench's cutoff at every supply and temperature, with the code picked for the
crossing's process and passives:

.. list-table::
   :header-rows: 1

   * - Supply
     - Temperature
     - Code
     - Cutoff against 4 kHz
     - Drift from 27 C and 0.5 V
   * - 0.4 V
     - 27 C
     - 23
     - +0.79 %
     - +0.35 %
   * - 0.45 V
     - 0 C
     - 23
     - +0.05 %
     - -0.38 %
   * - 0.45 V
     - 27 C
     - 23
     - +0.58 %
     - +0.14 %
   * - 0.45 V
     - 70 C
     - 23
     - +1.44 %
     - +1.00 %
   * - 0.5 V
     - 0 C
     - 23
     - -0.09 %
     - -0.52 %
   * - 0.5 V
     - 27 C
     - 23
     - +0.43 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 23
     - +1.50 %
     - +1.06 %
   * - 0.55 V
     - 0 C
     - 23
     - -0.22 %
     - -0.65 %
   * - 0.55 V
     - 27 C
     - 23
     - +0.31 %
     - -0.12 %
   * - 0.55 V
     - 70 C
     - 23
     - +1.72 %
     - +1.28 %

Slow transistors with best-case passives (slow_bcs)
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 16 22 18 18

   * - Bench
     - Row
     - Figure
     - Where
     - Limit
     - Result
   * - ac
     - passband
     - -0.3182 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - ac
     - passband_range
     - -0.4469 dB
     - temp=70 vdd=0.55 (9 values from -0.44692 to -0.24134)
     - at least -0.5, at most 0.2
     - met (slow, fast row only)
   * - thd
     - thd
     - -46.83 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_4k
     - -38.19 dB
     - at the crossing
     - at most -40
     - **missed**
   * - thd
     - thd_cm_low
     - -50.38 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_cm_high
     - -40.79 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_range
     - -40.01 dB
     - temp=70 vdd=0.45 (4 values from -64.637 to -40.005)
     - at most -40
     - met (slow, fast row only)
   * - thd
     - thd_cm_low_range
     - -39.08 dB
     - temp=70 vdd=0.55 (4 values from -63.948 to -39.079, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - thd
     - thd_cm_high_range
     - -31.68 dB
     - temp=70 vdd=0.45 (4 values from -64.351 to -31.681, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - swing
     - class_a_headroom
     - 26.24 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_ccii2
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_buffer
     - 58.19 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - -2.363 mV
     - temp=0 vdd=0.5 (9 values from -2.3634 to 0.55189)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 3.404 %
     - temp=70 vdd=0.55 (9 values from -1.341 to 3.404)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -9.784 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - 25.43 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 308.6 nA
     - at the crossing
     - at most 300
     - **missed** (typical row only)
   * - top
     - function_typical
     - 19.46 dB
     - at the crossing
     - at least 22.9
     - **missed** (typical row only)
   * - top
     - function
     - 19.46 dB
     - at the crossing
     - at least 18
     - met
   * - top
     - vcm_settled
     - 0.9083 mV
     - at the crossing
     - at most 2
     - met
   * - top
     - trim_reset
     - 0
     - at the crossing
     - at most 0
     - met
   * - top
     - trim_load
     - 0
     - at the crossing
     - at most 0
     - met
   * - noise
     - noise
     - 179.7 uVrms
     - at the crossing
     - at most 200
     - met
   * - noise
     - noise_range
     - 197.2 uVrms
     - temp=70 vdd=0.45 (9 values from 175 to 197.23)
     - at most 200
     - met

Missed here: thd_4k at -38.19 dB. Codes picked at 27 C and 0.5 V for this process and passives: 23 (ac), 23 (thd), 23 (trim), 23 (noise).

The trim bench's cutoff at every supply and temperature, with the code picked for the
crossing's process and passives:

.. list-table::
   :header-rows: 1

   * - Supply
     - Temperature
     - Code
     - Cutoff against 4 kHz
     - Drift from 27 C and 0.5 V
   * - 0.4 V
     - 27 C
     - 23
     - -9.78 %
     - -10.32 %
   * - 0.45 V
     - 0 C
     - 23
     - -1.34 %
     - -1.93 %
   * - 0.45 V
     - 27 C
     - 23
     - +0.01 %
     - -0.58 %
   * - 0.45 V
     - 70 C
     - 23
     - +2.41 %
     - +1.80 %
   * - 0.5 V
     - 0 C
     - 23
     - +0.03 %
     - -0.57 %
   * - 0.5 V
     - 27 C
     - 23
     - +0.60 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 23
     - +2.82 %
     - +2.21 %
   * - 0.55 V
     - 0 C
     - 23
     - -0.16 %
     - -0.75 %
   * - 0.55 V
     - 27 C
     - 23
     - +0.44 %
     - -0.17 %
   * - 0.55 V
     - 70 C
     - 23
     - +3.40 %
     - +2.79 %

Fast transistors with worst-case passives (fast_wcs)
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 16 22 18 18

   * - Bench
     - Row
     - Figure
     - Where
     - Limit
     - Result
   * - ac
     - passband
     - -0.4909 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - ac
     - passband_range
     - -0.4909 dB
     - temp=70 vdd=0.55 (9 values from -0.49089 to -0.24983)
     - at least -0.5, at most 0.2
     - met (slow, fast row only)
   * - thd
     - thd
     - -40.49 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_4k
     - -31.76 dB
     - at the crossing
     - at most -40
     - **missed**
   * - thd
     - thd_cm_low
     - -37.19 dB
     - at the crossing
     - at most -40
     - **missed**
   * - thd
     - thd_cm_high
     - -45.76 dB
     - at the crossing
     - at most -40
     - met
   * - thd
     - thd_range
     - -39.85 dB
     - temp=70 vdd=0.45 (4 values from -65.544 to -39.845, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - thd
     - thd_cm_low_range
     - -37.19 dB
     - temp=70 vdd=0.55 (4 values from -64.891 to -37.194, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - thd
     - thd_cm_high_range
     - -31.29 dB
     - temp=70 vdd=0.45 (4 values from -69.287 to -31.287, 1 outside)
     - at most -40
     - **missed** (slow, fast row only)
   * - swing
     - class_a_headroom
     - 37.71 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_ccii2
     - withdrawn
     - at the crossing
     - at least 55
     - met by signoff, but the figure is withdrawn: read between XD and X, a break that the Miller capacitor bypasses, so the figure is not the follower loop's phase margin
   * - loop
     - pm_buffer
     - 72.01 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - 12.03 mV
     - temp=70 vdd=0.55 (9 values from -4.4675 to 12.033)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 2.371 %
     - temp=70 vdd=0.55 (9 values from 0.4224 to 2.371)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - 1.243 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - -18 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 327.6 nA
     - at the crossing
     - at most 300
     - **missed** (typical row only)
   * - top
     - function_typical
     - 28.84 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 28.84 dB
     - at the crossing
     - at least 18
     - met
   * - top
     - vcm_settled
     - 0 mV
     - at the crossing
     - at most 2
     - met
   * - top
     - trim_reset
     - 0
     - at the crossing
     - at most 0
     - met
   * - top
     - trim_load
     - 0
     - at the crossing
     - at most 0
     - met
   * - noise
     - noise
     - 210.5 uVrms
     - at the crossing
     - at most 200
     - **missed**
   * - noise
     - noise_range
     - 215.1 uVrms
     - temp=70 vdd=0.45 (9 values from 192.18 to 215.13, 5 outside)
     - at most 200
     - **missed**

Missed here: thd_4k at -31.76 dB, thd_cm_low at -37.19 dB, noise at 210.5 uVrms, noise_range at 215.1 uVrms. Codes picked at 27 C and 0.5 V for this process and passives: 2 (ac), 2 (thd), 2 (trim), 2 (noise).

The trim bench's cutoff at every supply and temperature, with the code picked for the
crossing's process and passives:

.. list-table::
   :header-rows: 1

   * - Supply
     - Temperature
     - Code
     - Cutoff against 4 kHz
     - Drift from 27 C and 0.5 V
   * - 0.4 V
     - 27 C
     - 2
     - +1.24 %
     - +0.39 %
   * - 0.45 V
     - 0 C
     - 2
     - +0.73 %
     - -0.12 %
   * - 0.45 V
     - 27 C
     - 2
     - +1.01 %
     - +0.15 %
   * - 0.45 V
     - 70 C
     - 2
     - +1.79 %
     - +0.93 %
   * - 0.5 V
     - 0 C
     - 2
     - +0.58 %
     - -0.27 %
   * - 0.5 V
     - 27 C
     - 2
     - +0.85 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 2
     - +1.98 %
     - +1.11 %
   * - 0.55 V
     - 0 C
     - 2
     - +0.42 %
     - -0.43 %
   * - 0.55 V
     - 27 C
     - 2
     - +0.72 %
     - -0.13 %
   * - 0.55 V
     - 70 C
     - 2
     - +2.37 %
     - +1.51 %
