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

The figures were made on revision ab3c9f7 by ``make crossings``, which runs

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
     - -0.276 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -46.35 dB
     - at the crossing
     - at most -40
     - met
   * - swing
     - class_a_headroom
     - 40.38 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 96.93 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 98.11 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 62.69 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - -2.364 mV
     - temp=0 vdd=0.5 (9 values from -2.3639 to 0.51413)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - -6.433 %
     - temp=0 vdd=0.45 (9 values from -6.433 to 1.82)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -22.19 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - **missed** (stretch)
   * - trim
     - untrimmed_cutoff
     - -19.51 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 301.3 nA
     - at the crossing
     - at most 300
     - **missed** (typical row only)
   * - top
     - function_typical
     - 27.83 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 27.83 dB
     - at the crossing
     - at least 18
     - met
   * - top
     - vcm_settled
     - 1.447 mV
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
     - 194 uVrms
     - at the crossing
     - at most 200
     - met

Missed here: cutoff_0v4 at -22.19 % (stretch). Codes picked at 27 C and 0.5 V for this process and passives: 5 (ac), 5 (thd), 5 (trim), 5 (noise).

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
     - 5
     - -22.19 %
     - -21.07 %
   * - 0.45 V
     - 0 C
     - 5
     - -6.43 %
     - -5.09 %
   * - 0.45 V
     - 27 C
     - 5
     - -4.06 %
     - -2.69 %
   * - 0.45 V
     - 70 C
     - 5
     - +0.07 %
     - +1.51 %
   * - 0.5 V
     - 0 C
     - 5
     - -2.40 %
     - -1.00 %
   * - 0.5 V
     - 27 C
     - 5
     - -1.41 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 5
     - +1.45 %
     - +2.90 %
   * - 0.55 V
     - 0 C
     - 5
     - -2.77 %
     - -1.37 %
   * - 0.55 V
     - 27 C
     - 5
     - -1.80 %
     - -0.39 %
   * - 0.55 V
     - 70 C
     - 5
     - +1.82 %
     - +3.28 %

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
     - -0.3764 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -39.62 dB
     - at the crossing
     - at most -40
     - **missed**
   * - swing
     - class_a_headroom
     - 21.86 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 106.3 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 107.7 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 64.58 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - 12.03 mV
     - temp=70 vdd=0.55 (9 values from -4.4676 to 12.027)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 2.252 %
     - temp=70 vdd=0.55 (9 values from -1.186 to 2.252)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - 0.6256 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - 29.65 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 289.5 nA
     - at the crossing
     - at most 300
     - met (typical row only)
   * - top
     - function_typical
     - 22.79 dB
     - at the crossing
     - at least 22.9
     - **missed** (typical row only)
   * - top
     - function
     - 22.79 dB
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
     - 202 uVrms
     - at the crossing
     - at most 200
     - **missed**

Missed here: thd at -39.62 dB, noise at 202 uVrms. Codes picked at 27 C and 0.5 V for this process and passives: 29 (ac), 29 (thd), 29 (trim), 29 (noise).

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
     - 29
     - +0.63 %
     - +0.61 %
   * - 0.45 V
     - 0 C
     - 29
     - -0.57 %
     - -0.58 %
   * - 0.45 V
     - 27 C
     - 29
     - +0.31 %
     - +0.30 %
   * - 0.45 V
     - 70 C
     - 29
     - +2.12 %
     - +2.11 %
   * - 0.5 V
     - 0 C
     - 29
     - -0.89 %
     - -0.91 %
   * - 0.5 V
     - 27 C
     - 29
     - +0.01 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 29
     - +2.10 %
     - +2.08 %
   * - 0.55 V
     - 0 C
     - 29
     - -1.19 %
     - -1.20 %
   * - 0.55 V
     - 27 C
     - 29
     - -0.26 %
     - -0.27 %
   * - 0.55 V
     - 70 C
     - 29
     - +2.25 %
     - +2.24 %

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
     - -0.4399 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -38.57 dB
     - at the crossing
     - at most -40
     - **missed**
   * - swing
     - class_a_headroom
     - 40.39 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 99.31 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 100.7 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 61.41 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - -2.364 mV
     - temp=0 vdd=0.5 (9 values from -2.3639 to 0.51413)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - -6.433 %
     - temp=0 vdd=0.45 (9 values from -6.433 to 1.82)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -22.19 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - **missed** (stretch)
   * - trim
     - untrimmed_cutoff
     - -19.51 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 301 nA
     - at the crossing
     - at most 300
     - **missed** (typical row only)
   * - top
     - function_typical
     - 27.85 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 27.85 dB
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

Missed here: thd at -38.57 dB, cutoff_0v4 at -22.19 % (stretch), noise at 210.5 uVrms. Codes picked at 27 C and 0.5 V for this process and passives: 5 (ac), 5 (thd), 5 (trim), 5 (noise).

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
     - 5
     - -22.19 %
     - -21.07 %
   * - 0.45 V
     - 0 C
     - 5
     - -6.43 %
     - -5.09 %
   * - 0.45 V
     - 27 C
     - 5
     - -4.06 %
     - -2.69 %
   * - 0.45 V
     - 70 C
     - 5
     - +0.07 %
     - +1.51 %
   * - 0.5 V
     - 0 C
     - 5
     - -2.40 %
     - -1.00 %
   * - 0.5 V
     - 27 C
     - 5
     - -1.41 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 5
     - +1.45 %
     - +2.90 %
   * - 0.55 V
     - 0 C
     - 5
     - -2.77 %
     - -1.37 %
   * - 0.55 V
     - 27 C
     - 5
     - -1.80 %
     - -0.39 %
   * - 0.55 V
     - 70 C
     - 5
     - +1.82 %
     - +3.28 %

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
     - -0.219 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -45.3 dB
     - at the crossing
     - at most -40
     - met
   * - swing
     - class_a_headroom
     - 25.57 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 98.47 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 99.73 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 58.72 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - -2.364 mV
     - temp=0 vdd=0.5 (9 values from -2.3639 to 0.51412)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - -6.619 %
     - temp=0 vdd=0.45 (9 values from -6.619 to 1.876)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -24.1 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - **missed** (stretch)
   * - trim
     - untrimmed_cutoff
     - 24.67 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 301.3 nA
     - at the crossing
     - at most 300
     - **missed** (typical row only)
   * - top
     - function_typical
     - 21.03 dB
     - at the crossing
     - at least 22.9
     - **missed** (typical row only)
   * - top
     - function
     - 21.03 dB
     - at the crossing
     - at least 18
     - met
   * - top
     - vcm_settled
     - 0.8344 mV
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
     - 179.8 uVrms
     - at the crossing
     - at most 200
     - met

Missed here: cutoff_0v4 at -24.1 % (stretch). Codes picked at 27 C and 0.5 V for this process and passives: 27 (ac), 27 (thd), 27 (trim), 27 (noise).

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
     - 27
     - -24.10 %
     - -23.34 %
   * - 0.45 V
     - 0 C
     - 27
     - -6.62 %
     - -5.69 %
   * - 0.45 V
     - 27 C
     - 27
     - -4.09 %
     - -3.14 %
   * - 0.45 V
     - 70 C
     - 27
     - +0.01 %
     - +1.00 %
   * - 0.5 V
     - 0 C
     - 27
     - -1.99 %
     - -1.01 %
   * - 0.5 V
     - 27 C
     - 27
     - -0.98 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 27
     - +1.57 %
     - +2.58 %
   * - 0.55 V
     - 0 C
     - 27
     - -2.27 %
     - -1.30 %
   * - 0.55 V
     - 27 C
     - 27
     - -1.28 %
     - -0.30 %
   * - 0.55 V
     - 70 C
     - 27
     - +1.88 %
     - +2.89 %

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
     - -0.4848 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -39.89 dB
     - at the crossing
     - at most -40
     - **missed**
   * - swing
     - class_a_headroom
     - 35.62 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 102.9 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 104.3 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 67.13 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - 12.03 mV
     - temp=70 vdd=0.55 (9 values from -4.4675 to 12.027)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 2.162 %
     - temp=70 vdd=0.55 (9 values from -1.731 to 2.162)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - 0.3341 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - -16.82 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 325.1 nA
     - at the crossing
     - at most 300
     - **missed** (typical row only)
   * - top
     - function_typical
     - 29.36 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 29.36 dB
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
     - 210.8 uVrms
     - at the crossing
     - at most 200
     - **missed**

Missed here: thd at -39.89 dB, noise at 210.8 uVrms. Codes picked at 27 C and 0.5 V for this process and passives: 6 (ac), 6 (thd), 6 (trim), 6 (noise).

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
     - 6
     - +0.33 %
     - +0.81 %
   * - 0.45 V
     - 0 C
     - 6
     - -0.97 %
     - -0.50 %
   * - 0.45 V
     - 27 C
     - 6
     - -0.09 %
     - +0.38 %
   * - 0.45 V
     - 70 C
     - 6
     - +1.98 %
     - +2.46 %
   * - 0.5 V
     - 0 C
     - 6
     - -1.36 %
     - -0.90 %
   * - 0.5 V
     - 27 C
     - 6
     - -0.47 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 6
     - +1.95 %
     - +2.43 %
   * - 0.55 V
     - 0 C
     - 6
     - -1.73 %
     - -1.26 %
   * - 0.55 V
     - 27 C
     - 6
     - -0.82 %
     - -0.35 %
   * - 0.55 V
     - 70 C
     - 6
     - +2.16 %
     - +2.65 %
