Crossings
=========

.. This file is written by crossings/crossings.py (make crossings). Edit the script, not this file.

The sign-off corners move process, passives, supply and temperature together. The
crossings below take them apart to the ends of the specification's ranges, and each
short bench of the project runs once at each of them, outside CI. The benches and rows
are those of signoff/ledgelowpass.toml, which the crossings configuration includes,
and every figure comes from the schematic with its estimated well and wire loads.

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
sweep them: the trim bench picks its code at 27 C and 0.5 V for the crossing's process
and passives and then sweeps the cutoff rows, and the bias bench sweeps the VCM row.
Mismatch rows are left out. Rows that the sign-off holds at typical only are judged
here too, and are marked so. A miss is in bold.

The figures were made on revision 5d2504f by ``make crossings``, which runs

::

    signoff sim crossings/ledgelowpass.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/BENCH

for each crossing and each of the benches ac, thd, swing, loop, bias, trim, top, noise, two at a time.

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
     - -0.2951 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -45.03 dB
     - at the crossing
     - at most -40
     - met
   * - swing
     - class_a_headroom
     - 42.58 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 102.5 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 103.7 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 71.95 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - 0.8836 mV
     - temp=70 vdd=0.45 (9 values from 0.0048725 to 0.88358)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 5.122 %
     - temp=70 vdd=0.55 (9 values from -3.606 to 5.122)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -16.21 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - **missed** (stretch)
   * - trim
     - untrimmed_cutoff
     - -17.42 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 258.3 nA
     - at the crossing
     - at most 300
     - met (typical row only)
   * - top
     - function_typical
     - 30.65 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 30.65 dB
     - at the crossing
     - at least 18
     - met
   * - noise
     - noise
     - 224.6 uVrms
     - at the crossing
     - at most 200
     - **missed**

Missed here: cutoff_0v4 at -16.21 % (stretch), noise at 224.6 uVrms. The trim bench picked code 4.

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
     - -0.4836 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -34.38 dB
     - at the crossing
     - at most -40
     - **missed**
   * - swing
     - class_a_headroom
     - 18.45 %
     - at the crossing
     - at least 20
     - **missed**
   * - loop
     - pm_ccii1
     - 99.72 deg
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
     - 59.4 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - 0.09706 mV
     - temp=70 vdd=0.45 (9 values from 0.00025244 to 0.097062)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 4.996 %
     - temp=70 vdd=0.55 (9 values from -1.382 to 4.996)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - 0.5232 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - 23.86 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 286.7 nA
     - at the crossing
     - at most 300
     - met (typical row only)
   * - top
     - function_typical
     - 20.54 dB
     - at the crossing
     - at least 22.9
     - **missed** (typical row only)
   * - top
     - function
     - 20.54 dB
     - at the crossing
     - at least 18
     - met
   * - noise
     - noise
     - 182 uVrms
     - at the crossing
     - at most 200
     - met

Missed here: thd at -34.38 dB, class_a_headroom at 18.45 %. The trim bench picked code 23.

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
     - -0.5873 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - **missed**
   * - thd
     - thd
     - -33.16 dB
     - at the crossing
     - at most -40
     - **missed**
   * - swing
     - class_a_headroom
     - 39.97 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 103.6 deg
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
     - 69.47 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - 0.8836 mV
     - temp=70 vdd=0.45 (9 values from 0.0048725 to 0.88358)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 5.122 %
     - temp=70 vdd=0.55 (9 values from -3.606 to 5.122)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -16.21 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - **missed** (stretch)
   * - trim
     - untrimmed_cutoff
     - -17.42 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 260.7 nA
     - at the crossing
     - at most 300
     - met (typical row only)
   * - top
     - function_typical
     - 30.73 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 30.73 dB
     - at the crossing
     - at least 18
     - met
   * - noise
     - noise
     - 236.9 uVrms
     - at the crossing
     - at most 200
     - **missed**

Missed here: passband at -0.5873 dB, thd at -33.16 dB, cutoff_0v4 at -16.21 % (stretch), noise at 236.9 uVrms. The trim bench picked code 4.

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
     - -0.2368 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - met
   * - thd
     - thd
     - -46.18 dB
     - at the crossing
     - at most -40
     - met
   * - swing
     - class_a_headroom
     - 28.74 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 105 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_ccii2
     - 106.7 deg
     - at the crossing
     - at least 55
     - met
   * - loop
     - pm_buffer
     - 69.9 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - 0.8836 mV
     - temp=70 vdd=0.45 (9 values from 0.0048995 to 0.88358)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 5.317 %
     - temp=70 vdd=0.55 (9 values from -2.938 to 5.317)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - -16.82 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - **missed** (stretch)
   * - trim
     - untrimmed_cutoff
     - 29.31 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 258.3 nA
     - at the crossing
     - at most 300
     - met (typical row only)
   * - top
     - function_typical
     - 23.31 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 23.31 dB
     - at the crossing
     - at least 18
     - met
   * - noise
     - noise
     - 196.2 uVrms
     - at the crossing
     - at most 200
     - met

Missed here: cutoff_0v4 at -16.82 % (stretch). The trim bench picked code 25.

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
     - -0.9269 dB
     - at the crossing
     - at least -0.5, at most 0.2
     - **missed**
   * - thd
     - thd
     - -31.07 dB
     - at the crossing
     - at most -40
     - **missed**
   * - swing
     - class_a_headroom
     - 33.8 %
     - at the crossing
     - at least 20
     - met
   * - loop
     - pm_ccii1
     - 96.98 deg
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
     - 61.32 deg
     - at the crossing
     - at least 55
     - met
   * - bias
     - vcm
     - 0.09706 mV
     - temp=70 vdd=0.45 (9 values from 0.0002518 to 0.097062)
     - at least -15, at most 15
     - met
   * - trim
     - cutoff
     - 6.486 %
     - temp=70 vdd=0.55 (9 values from -1.346 to 6.486)
     - at least -7, at most 7
     - met
   * - trim
     - cutoff_0v4
     - 0.8621 %
     - temp=27 vdd=0.4
     - at least -10, at most 10
     - met (stretch)
   * - trim
     - untrimmed_cutoff
     - -20.89 %
     - temp=27 vdd=0.5
     - no limit
     - measured (stretch)
   * - top
     - supply_current
     - 320 nA
     - at the crossing
     - at most 300
     - **missed** (typical row only)
   * - top
     - function_typical
     - 26.94 dB
     - at the crossing
     - at least 22.9
     - met (typical row only)
   * - top
     - function
     - 26.94 dB
     - at the crossing
     - at least 18
     - met
   * - noise
     - noise
     - 205.7 uVrms
     - at the crossing
     - at most 200
     - **missed**

Missed here: passband at -0.9269 dB, thd at -31.07 dB, noise at 205.7 uVrms. The trim bench picked code 2.
