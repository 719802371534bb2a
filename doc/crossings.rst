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

The figures were made on revision 93b328e by ``make crossings``, which runs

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
     - -0.3821 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -48.38 dB
     - at the crossing
     - at most -40
     - met
   * - swing
     - class_a_headroom
     - 40.52 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 95.86 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 97.1 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 62.6 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - -2.364 mV
     - temp=0 vdd=0.5 (9 values from -2.3637 to 0.55189)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - -2.564 %
     - temp=0 vdd=0.45 (9 values from -2.564 to 1.919)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -9.792 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - -17.89 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 297.6 nA
     - at the crossing
     - at most 300
     - met (typical row only)
   * - top
     - function_typical
     - 26.35 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 26.35 dB
     - at the crossing
     - at least 18
     - met
   * - top
     - vcm_settled
     - 1.53 mV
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
     - 195.4 uVrms
     - at the crossing
     - at most 200
     - met

No row that holds at every corner is missed here. Codes picked at 27 C and 0.5 V for this process and passives: 3 (ac), 3 (thd), 3 (trim), 3 (noise).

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
     - -9.79 %
     - -8.79 %
   * - 0.45 V
     - 0 C
     - 3
     - -2.56 %
     - -1.49 %
   * - 0.45 V
     - 27 C
     - 3
     - -1.50 %
     - -0.41 %
   * - 0.45 V
     - 70 C
     - 3
     - +0.79 %
     - +1.91 %
   * - 0.5 V
     - 0 C
     - 3
     - -1.48 %
     - -0.39 %
   * - 0.5 V
     - 27 C
     - 3
     - -1.09 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 3
     - +1.21 %
     - +2.33 %
   * - 0.55 V
     - 0 C
     - 3
     - -1.70 %
     - -0.61 %
   * - 0.55 V
     - 27 C
     - 3
     - -1.30 %
     - -0.21 %
   * - 0.55 V
     - 70 C
     - 3
     - +1.92 %
     - +3.05 %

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
     - -0.3744 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -41.02 dB
     - at the crossing
     - at most -40
     - met
   * - swing
     - class_a_headroom
     - 25.26 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 104.3 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 105.1 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 64.57 deg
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
     - 1.761 %
     - temp=70 vdd=0.55 (9 values from -0.3881 to 1.761)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - 0.7532 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - 24.41 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 294.6 nA
     - at the crossing
     - at most 300
     - met (typical row only)
   * - top
     - function_typical
     - 20.64 dB
     - at the crossing
     - at least 22.9
     - **missed** (typical row only)
   * - top
     - function
     - 20.64 dB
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
     - 198.7 uVrms
     - at the crossing
     - at most 200
     - met

No row that holds at every corner is missed here. Codes picked at 27 C and 0.5 V for this process and passives: 23 (ac), 23 (thd), 23 (trim), 23 (noise).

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
     - +0.75 %
     - +0.42 %
   * - 0.45 V
     - 0 C
     - 23
     - -0.06 %
     - -0.40 %
   * - 0.45 V
     - 27 C
     - 23
     - +0.51 %
     - +0.17 %
   * - 0.45 V
     - 70 C
     - 23
     - +1.54 %
     - +1.20 %
   * - 0.5 V
     - 0 C
     - 23
     - -0.23 %
     - -0.56 %
   * - 0.5 V
     - 27 C
     - 23
     - +0.33 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 23
     - +1.56 %
     - +1.23 %
   * - 0.55 V
     - 0 C
     - 23
     - -0.39 %
     - -0.72 %
   * - 0.55 V
     - 27 C
     - 23
     - +0.19 %
     - -0.15 %
   * - 0.55 V
     - 70 C
     - 23
     - +1.76 %
     - +1.42 %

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
     - -0.4938 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -39.75 dB
     - at the crossing
     - at most -40
     - **missed**
   * - swing
     - class_a_headroom
     - 41.19 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 98.77 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 100.1 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 61.39 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - -2.364 mV
     - temp=0 vdd=0.5 (9 values from -2.3637 to 0.55189)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - -2.564 %
     - temp=0 vdd=0.45 (9 values from -2.564 to 1.919)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -9.792 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - -17.89 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 298.1 nA
     - at the crossing
     - at most 300
     - met (typical row only)
   * - top
     - function_typical
     - 26.25 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 26.25 dB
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
     - 212 uVrms
     - at the crossing
     - at most 200
     - **missed**

Missed here: thd at -39.75 dB, noise at 212 uVrms. Codes picked at 27 C and 0.5 V for this process and passives: 3 (ac), 3 (thd), 3 (trim), 3 (noise).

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
     - -9.79 %
     - -8.79 %
   * - 0.45 V
     - 0 C
     - 3
     - -2.56 %
     - -1.49 %
   * - 0.45 V
     - 27 C
     - 3
     - -1.50 %
     - -0.41 %
   * - 0.45 V
     - 70 C
     - 3
     - +0.79 %
     - +1.91 %
   * - 0.5 V
     - 0 C
     - 3
     - -1.48 %
     - -0.39 %
   * - 0.5 V
     - 27 C
     - 3
     - -1.09 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 3
     - +1.21 %
     - +2.33 %
   * - 0.55 V
     - 0 C
     - 3
     - -1.70 %
     - -0.61 %
   * - 0.55 V
     - 27 C
     - 3
     - -1.30 %
     - -0.21 %
   * - 0.55 V
     - 70 C
     - 3
     - +1.92 %
     - +3.05 %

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
     - -0.3272 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -48.14 dB
     - at the crossing
     - at most -40
     - met
   * - swing
     - class_a_headroom
     - 26.29 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 97.13 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 98.22 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 58.63 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - -2.364 mV
     - temp=0 vdd=0.5 (9 values from -2.3635 to 0.55189)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 2.722 %
     - temp=70 vdd=0.55 (9 values from -1.859 to 2.722)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -9.904 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - 24.33 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 297.6 nA
     - at the crossing
     - at most 300
     - met (typical row only)
   * - top
     - function_typical
     - 19.5 dB
     - at the crossing
     - at least 22.9
     - **missed** (typical row only)
   * - top
     - function
     - 19.5 dB
     - at the crossing
     - at least 18
     - met
   * - top
     - vcm_settled
     - 0.9052 mV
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
     - 180.8 uVrms
     - at the crossing
     - at most 200
     - met

No row that holds at every corner is missed here. Codes picked at 27 C and 0.5 V for this process and passives: 23 (ac), 23 (thd), 23 (trim), 23 (noise).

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
     - -9.90 %
     - -9.87 %
   * - 0.45 V
     - 0 C
     - 23
     - -1.86 %
     - -1.82 %
   * - 0.45 V
     - 27 C
     - 23
     - -0.57 %
     - -0.54 %
   * - 0.45 V
     - 70 C
     - 23
     - +1.75 %
     - +1.79 %
   * - 0.5 V
     - 0 C
     - 23
     - -0.57 %
     - -0.53 %
   * - 0.5 V
     - 27 C
     - 23
     - -0.04 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 23
     - +2.14 %
     - +2.18 %
   * - 0.55 V
     - 0 C
     - 23
     - -0.75 %
     - -0.71 %
   * - 0.55 V
     - 27 C
     - 23
     - -0.20 %
     - -0.16 %
   * - 0.55 V
     - 70 C
     - 23
     - +2.72 %
     - +2.76 %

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
     - -0.5008 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - **missed**
   * - thd
     - thd
     - -39.3 dB
     - at the crossing
     - at most -40
     - **missed**
   * - swing
     - class_a_headroom
     - 37.91 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 101.6 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 102.8 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 67.12 deg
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
     - 3.015 %
     - temp=70 vdd=0.55 (9 values from 0.5609 to 3.015)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - 1.681 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - -17.88 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 330.1 nA
     - at the crossing
     - at most 300
     - **missed** (typical row only)
   * - top
     - function_typical
     - 27.49 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 27.49 dB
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
     - 207.7 uVrms
     - at the crossing
     - at most 200
     - **missed**

Missed here: passband at -0.5008 dB, thd at -39.3 dB, noise at 207.7 uVrms. Codes picked at 27 C and 0.5 V for this process and passives: 2 (ac), 2 (thd), 2 (trim), 2 (noise).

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
     - +1.68 %
     - +0.51 %
   * - 0.45 V
     - 0 C
     - 2
     - +0.96 %
     - -0.21 %
   * - 0.45 V
     - 27 C
     - 2
     - +1.38 %
     - +0.21 %
   * - 0.45 V
     - 70 C
     - 2
     - +2.54 %
     - +1.36 %
   * - 0.5 V
     - 0 C
     - 2
     - +0.76 %
     - -0.40 %
   * - 0.5 V
     - 27 C
     - 2
     - +1.17 %
     - +0.00 %
   * - 0.5 V
     - 70 C
     - 2
     - +2.67 %
     - +1.48 %
   * - 0.55 V
     - 0 C
     - 2
     - +0.56 %
     - -0.60 %
   * - 0.55 V
     - 27 C
     - 2
     - +0.99 %
     - -0.18 %
   * - 0.55 V
     - 70 C
     - 2
     - +3.02 %
     - +1.82 %
