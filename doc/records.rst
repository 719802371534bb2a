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
     - 5.27 kHz
     - 4.01 kHz
     - 2.88 kHz
   * - slow
     - 4.26 kHz
     - 3.25 kHz
     - 2.34 kHz
   * - fast
     - 6.67 kHz
     - 5.05 kHz
     - 3.63 kHz

At their own supply and temperature the slow corner comes closest to 4 kHz
at code 2 and the fast corner at code 24. The production pick at 27 C and
0.5 V gives codes 3 and 23 there.

Distortion
----------

Each model conveyor carries the large-signal terms found to set the
distortion of the transistor cells, fitted at each corner from runs of the
conveyor alone with its real load. The replica bias VBP follows Y only up to
its pole near 10 kHz, so above a few kHz the pair current swings with the
signal and modulates the follower's lag, which carries the current of the
Miller cmim and of the load. The terms of that mechanism are taken from the
cell with VBP probed and moved through its flattened node name
(``xcell.vbp``), so every conveyor must keep its replica node named VBP. The
buffer's follower is fitted as second order (``x_pole`` for its lag at low
frequency, ``x_resonance`` for its natural frequency), which gives both its
gain and its phase from 1 to 10 kHz.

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
   * - replica bias VBP against Y
     - ``vbp_rest``, ``replica_gain``, ``replica_pole``,
       ``replica_feedthrough``, ``replica_conductance``
     - VBP in the response to Y, and VBP moved by 1 nA pushed into and
       out of it
   * - pair current on the follower frequencies
     - ``x_pole_vbp_slope``, ``x_resonance_vbp_slope``,
       ``x_zero_vbp_slope``, ``x_impedance_pole_vbp_slope``
     - responses to Y and to X with VBP moved
   * - follower frequencies against Y
     - ``x_pole_y_slope``, ``x_resonance_y_slope``
     - response to Y with Y moved 50 mV down and up, less what the
       model's other terms give there
   * - curvature of the X-side pair device
     - ``pair_voltage``
     - ``x_pole_vbp_slope`` over ``replica_gain``

For 150 mVpp the model agrees with the transistors within about 3 dB from
1 to 4 kHz at every corner. The transistor figures come from the thd bench
of the sign-off run on revision f1af9fe (``signoff run
signoff/ledgelowpass.toml``, extracted conveyors and bank, schematic buffer
and bias) at the production code. The model figures come
from the committed run of ``make records``.

.. list-table::
   :header-rows: 1

   * - Corner (code)
     - Model, 1 kHz
     - Transistors, 1 kHz
     - Model, 2 kHz
     - Transistors, 2 kHz
     - Model, 4 kHz
     - Transistors, 4 kHz
   * - typical (11)
     - -59.2 dB
     - -60.6 dB
     - -43.5 dB
     - -45.1 dB
     - -35.0 dB
     - -35.7 dB
   * - slow (3)
     - -48.5 dB
     - -46.7 dB
     - -51.8 dB
     - -53.6 dB
     - -37.8 dB
     - -38.1 dB
   * - fast (23)
     - -42.6 dB
     - -42.2 dB
     - -36.7 dB
     - -36.7 dB
     - -31.1 dB
     - -31.6 dB

The output's second harmonic is the sum of the one at node B and the
buffer's own, which are of similar size at 1 and 2 kHz and partly cancel, so
a few degrees of phase at either node move the figure at the output by
several dB. With the buffer before its replica went to 10 nA, the model
read 3.1 dB high at slow and 2 kHz, where node B agreed within 0.4 dB but
its second harmonic lagged the transistors' by about 25 degrees (thd deck
copies with B and OUT saved, run by hand). Run alone as CCII1 (Y driven, X
through R1 from the input, Z held), the filter conveyor's error at twice
the tone is 2.8 dB low on the model and 28 degrees late. The missing part
is nearly in phase with the square of Y, which points to a curvature that
the characterisation, with X open, does not see. It is not in the model,
and with the present buffer the largest gap is 1.8 dB.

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
     - -69.3 dB
     - -59.2 dB
     - -33.1 dB
     - -57.9 dB
     - -35.0 dB
   * - slow
     - -60.7 dB
     - -48.5 dB
     - -26.6 dB
     - -47.5 dB
     - -37.8 dB
   * - fast
     - -52.1 dB
     - -42.6 dB
     - -33.4 dB
     - -44.3 dB
     - -31.1 dB

At 1 kHz the model passes -40 dB up to 200 mVpp at every corner. Above 150 mVpp the input is beyond the specified full
scale. The distortion rises with amplitude far faster than the square law
beyond 150 mVpp, because the headroom terms grow exponentially.

Above 1 kHz the distortion comes mostly from the pair current, which swings
with Y once the replica no longer follows, so the record rises by 24 dB from
1 to 4 kHz at typical and by 11 dB at fast and slow (see Model
distortion above 1 kHz in the design failures).
