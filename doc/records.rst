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
0.5 V for the corner's process (14, 5 and 29 at typical, slow and fast).

Cutoff against code
-------------------

The cutoff falls steadily with the code at every corner. The figures below
are from the committed run of ``make records`` on the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 14
     - Code 31
   * - typical
     - 5.79 kHz
     - 4.02 kHz
     - 3.03 kHz
   * - slow
     - 4.35 kHz
     - 3.08 kHz
     - 2.33 kHz
   * - fast
     - 7.71 kHz
     - 5.35 kHz
     - 3.99 kHz

At its own supply and temperature the fast corner needs code 31 to reach
4 kHz. The production pick at 27 C and 0.5 V gives code 29 there.

Distortion
----------

The model carries one nonlinearity, the exponential well junction current of
the Y and X wells. It leaves out the conveyors' own distortion, the swing of
the pair current with the signal among it, so its THD is only the part that
the wells give. At fast, where the wells dominate, the model reads -43.1 dB
for 150 mVpp at 1 kHz against -41.7 dB from the thd bench on the extracted
conveyors (the clean run of ``signoff run signoff/ledgelowpass.toml --only
faults``). At typical and slow it reads -75.4 dB and -100.7 dB against
-53.8 dB and -46.8 dB from the same run, so the record bounds nothing there.

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 mVpp
     - 150 mVpp
     - 300 mVpp
     - 150 mVpp at 100 Hz
     - 150 mVpp at 4 kHz
   * - typical
     - -86.3 dB
     - -75.4 dB
     - -64.9 dB
     - -74.8 dB
     - -94.4 dB
   * - slow
     - -101.1 dB
     - -100.7 dB
     - -93.0 dB
     - -103.8 dB
     - -115.2 dB
   * - fast
     - -53.6 dB
     - -43.1 dB
     - -34.6 dB
     - -42.8 dB
     - -64.5 dB

At fast the model passes -40 dB up to 150 mVpp and misses it from 200 mVpp
(-39.9 dB) to 300 mVpp (-34.6 dB). Above 150 mVpp the input is beyond the
specified full scale. The distortion falls toward 4 kHz because the filter
attenuates the harmonics.
