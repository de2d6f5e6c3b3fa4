Verification runs outside CI
============================

CI runs the sign-off rows at tt, slow and fast. The runs below were made once,
outside CI, with the development benches in benches/dev and the standalone runner
(``python3 -m manrail.run``), on the netlists named in each section. They are a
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

Bias generator at VIN crossings
-------------------------------

The first-cut bias generator (benches/startup.sp run at other supplies) hands
over at tt and at the three sign-off corners. At the slow process with VIN
1.95 V the hand-over threshold lies above the final I0, the start-up branch never
turns off, every output runs at about 2.45 uA and the block draws 7.8 uA. At the
fast process with 1.5 V the lowest ratio over the sweep is 0.55.
