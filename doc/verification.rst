Verification runs outside CI
============================

CI runs the sign-off rows at tt, slow and fast. The runs below were made once,
outside CI, with the development benches in benches/dev, on the netlists named in
each section. They are a
record, not a gate, and they do not yet cover every crossing that the
specification's ranges allow. That list is open in signoff/pending.

Control-voltage amplifier
-------------------------

Amplifier alone (benches/dev/vset_tb.sp) with a 40 um MC1 and MC3 stand-in,
first-cut netlist, which is the current one.

.. list-table::
   :header-rows: 1

   * - Case
     - Phase margin (deg)
     - VS3 error (mV)
     - Pair VDS margin (V)
   * - tt, 1.8 V
     - 80.3
     - +0.018
     - 0.663
   * - slow, 1.5 V
     - 95.1
     - +0.015
     - 0.243
   * - fast, 1.95 V
     - 68.8
     - +0.048
     - 0.929
   * - fast, 1.5 V (crossing)
     - 68.0
     - -0.049
     - 0.476

Core supply crossings
---------------------

Core with stand-ins for the bias and the amplifier (benches/dev/core_tb.sp), on
the second-pass core.

.. list-table::
   :header-rows: 1

   * - Case
     - Undershoot (mV)
     - Overshoot (mV)
     - Settled VOUT at 0.1 and 5 mA (V)
   * - tt, 1.5 V
     - 121
     - 128
     - 1.197, 1.195
   * - tt, 1.95 V
     - 110
     - 130
     - 1.198, 1.196
   * - slow, 1.95 V
     - 124
     - 145
     - 1.199, 1.197
   * - fast, 1.5 V
     - 107
     - 124
     - 1.189, 1.185

Bias generator at VIN and temperature crossings
-----------------------------------------------

benches/startup.sp on the bias generator with the trip loop, run at supplies and
temperatures besides the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Case
     - Lowest ratio
     - IFIX (uA)
     - Block current (uA)
   * - tt, 1.5 V
     - 0.623
     - 1.070
     - 3.70
   * - tt, 1.95 V
     - 0.751
     - 0.962
     - 3.23
   * - slow, 1.8 V
     - 0.812
     - 0.618
     - 2.11
   * - slow, 1.95 V
     - 0.886
     - 0.587
     - 1.98
   * - fast, 1.5 V
     - 0.559
     - 1.502
     - 5.14
   * - fast, 1.8 V
     - 0.618
     - 1.417
     - 4.78
   * - slow, 1.5 V, 85 C
     - 0.709
     - 0.982
     - 3.38
   * - slow, 1.95 V, 85 C
     - 0.849
     - 0.879
     - 2.94
   * - fast, 1.5 V, -40 C
     - 0.539
     - 1.156
     - 4.02
   * - fast, 1.95 V, -40 C
     - 0.658
     - 1.041
     - 3.50

The start-up turned off in every case. Four mismatch seeds at fast, 1.5 V and
-40 C gave 0.48 to 0.60, one seed below 0.5.

Review cases on the whole circuit
---------------------------------

Runs of benches/dev/check_*.sp, whole circuit with the sequencer as kit cells,
made while the core was being reworked. The netlist each used is named.

.. list-table::
   :header-rows: 1

   * - Case
     - Netlist
     - Result
   * - Loop break with CM on VSNS, tt, 5 mA, 20 pF
     - altered copy of the second-pass core
     - 99 degrees at a 308 MHz crossover, against 113 degrees at 0.2 MHz with CM
       on VOUT. The 0.1 mA step at that point is monotonic on both.
   * - Boost ended by the count alone
     - altered copy of the second-pass core
     - peak VOUT 1.95 V at fast and 1.50 V at slow, still there when READY rose,
       against 1.45 V and 1.23 V with the replica.
   * - Wake-up at fast with 5 mA from time zero
     - current core
     - peak 1.31 V, in band 4.3 us after EN, UP stage at its idle leakage. The
       boost node re-asserts for 44 ns while START is high.
   * - 0.1 to 5 mA and back at fast and tt with 20 pF
     - current core
     - undershoot 138 and 131 mV, overshoot 183 and 163 mV, one firing of each
       stage, 7 and 13 mV peak to peak 2 to 4 us after the release. The
       second-pass core had a limit cycle here.
   * - dc at fast, 85 C, 1.95 V, 0.1 mA, 16 mismatch seeds
     - mostly the second-pass core
     - mean 1.184 V, sigma 10.5 mV, four seeds below 1.176 V, none above
       1.224 V, all settled.

How the runs are made
---------------------

Every deck runs through ``signoff sim``. The sign-off benches and the decks in
benches/dev are listed in the development configuration dev/manrail_dev.toml,
which adds the crossing corners (ss with low passives, ff with high passives, sf
and fs) to the three sign-off corners. Temperature and supply crossings use
``--at``, for example::

    signoff sim dev/manrail_dev.toml tran --corner slow --at temp=85 --out build/work/tran_slow_hot

Runs made before this configuration existed used a standalone runner with the same
model header, now removed.
