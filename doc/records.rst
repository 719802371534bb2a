Records on the model
====================

The sweeps below are too long for CI and run on the Verilog-A model filter
with ``make records``. Each corner's conveyors are characterised and fitted at
that corner's own process, supply and temperature (typical tt, 0.5 V, 27 C;
slow ss, 0.45 V, 0 C; fast ff, 0.55 V, 70 C), and the model filter keeps the
kit's rppd resistors, the extracted trim bank and the bias cell on
transistors. The target writes two CSV files under ``doc/records``, each with
a first comment line that names the model and the characterisation, and lists
any run that gave no record in ``doc/records/failures.txt`` (none in the
committed run).

.. list-table::
   :header-rows: 1

   * - File
     - Columns
     - Content
   * - ``cutoff_codes_model.csv``
     - corner, code, fc_hz
     - cutoff at every trim code 0 to 31
   * - ``thd_model.csv``
     - corner, amplitude_mvpp, frequency_hz, thd_db
     - THD (harmonics 2 to 9 at the buffered output) from 50 to 300 mVpp at
       1 kHz and from 100 Hz to 4 kHz at 150 mVpp

The THD sweeps run at the production code, which the model picks at 27 C and
0.5 V for the corner's process (11, 3 and 23 at typical, slow and fast).

Cutoff against code
-------------------

The cutoff falls steadily with the code at every corner. The figures below
are from the committed run of ``make records`` on the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 11 (reset)
     - Code 31
   * - typical
     - 5.26 kHz
     - 4.00 kHz
     - 2.88 kHz
   * - slow
     - 4.24 kHz
     - 3.24 kHz
     - 2.34 kHz
   * - fast
     - 6.75 kHz
     - 5.09 kHz
     - 3.65 kHz

At their own supply and temperature the slow corner comes closest to 4 kHz
at code 2 and the fast corner at code 24. The production pick at 27 C and
0.5 V gives codes 3 and 23 there.

Distortion
----------

Each model conveyor carries the large-signal terms found to set the
distortion of the transistor cells, fitted at each corner from runs of the
conveyor alone with its real load.

.. list-table::
   :header-rows: 1

   * - Term
     - Parameters
     - Fitted from
   * - follower curvature
     - ``x_square``, ``x_cube``
     - DC sweep of Y over 100 mV either side of VCM, X open
   * - class-A current and its limit
     - ``class_a_current``
     - X impedance with 4 nA pushed into and out of X
   * - class-A current on the follower gain and the copied X conductance
     - ``x_gain_slope``, ``x_conductance_slope``
     - response to Y with 4 nA pushed into and out of X
   * - headroom of the class-A device (XD)
     - ``xd_headroom_current``, ``xd_headroom_slope``
     - Z current in the DC sweep of Y
   * - headroom of the Z copy
     - ``z_headroom_current``, ``z_headroom_slope``
     - DC sweep of Z over 100 mV either side of VCM
   * - Y and copied X capacitance against voltage
     - ``y_capacitance_slope``, ``x_capacitance_slope``
     - response to Y with Y moved 50 mV down and up
   * - well junction currents
     - ``y_well_current``, ``x_well_current``, ``well_slope``
     - DC sweep of every pin together

For 150 mVpp at 1 kHz the model agrees with the transistors within about
3 dB at every corner. The transistor figures come from the thd bench of the
sign-off run on revision f6be0ff (``signoff run signoff/ledgelowpass.toml``,
extracted conveyors and bank, schematic buffer and bias), at the production
code. The model figures come from the committed run of ``make records``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, production code
     - Transistors, production code
   * - typical
     - -54.9 dB (code 11)
     - -57.7 dB
   * - slow
     - -48.6 dB (code 3)
     - -48.4 dB
   * - fast
     - -43.2 dB (code 23)
     - -41.0 dB

With one group of terms taken out at a time (the tone deck of ``make
records`` rerun by hand at the reset code, with the conveyors drawn before
the Z copies went to W/L 2), the model's THD fell most at
fast without the well currents (6.2 dB), at slow without the follower
curvature or the class-A terms (3.9 and 4.0 dB), and at typical without the
capacitance slopes, the class-A terms or the headroom terms (3.7, 2.3 and
1.0 dB). The harmonics of the terms add with their phases, so these figures
rank the terms and do not add up.

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 mVpp
     - 150 mVpp
     - 300 mVpp
     - 150 mVpp at 100 Hz
     - 150 mVpp at 4 kHz
   * - typical
     - -65.9 dB
     - -54.9 dB
     - -32.9 dB
     - -57.9 dB
     - -47.8 dB
   * - slow
     - -62.4 dB
     - -48.6 dB
     - -26.5 dB
     - -47.2 dB
     - -48.4 dB
   * - fast
     - -52.8 dB
     - -43.2 dB
     - -33.2 dB
     - -44.3 dB
     - -41.6 dB

The model passes -40 dB up to 200 mVpp at every corner. Above 150 mVpp the input is beyond the specified full
scale. The distortion rises with amplitude far faster than the square law
beyond 150 mVpp, because the headroom terms grow exponentially.

Above 1 kHz the record reads low. The output buffer's own distortion rises
steeply with frequency on transistors and is missing from the model, so the
4 kHz column understates the distortion by 10 to 16 dB (see the open model
entry in the design failures).
