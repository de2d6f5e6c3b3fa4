Manrail datasheet
=================

Manrail is a capacitor-less 1.2 V regulator hard macro for a switched core domain
on SKY130. It needs no decoupling beyond the domain's own 200 pF, wakes up from a
single enable pin on a 10 MHz clock, and signals READY once its output is in band.

The core is drawn, and the whole-circuit figures below are simulated in ngspice
with the core's extracted netlist (Magic, capacitance only), the bias generator
and the amplifier as schematics with junction areas and estimated wire loads, and
the sequencer as kit standard cells. There is no model yet. Each figure names the
run that made it and its source.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.5 to 1.95 V
     - input rail and logic supply
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 1.2 V
     - 0.1 to 5 mA into 20 to 200 pF
   * - VREF
     - input
     - 1.2 V
     - gate input, driven through up to 10 kohm
   * - EN
     - input
     - VIN logic
     - high wakes the regulator, low powers it down at once
   * - CLK
     - input
     - VIN logic
     - 10 MHz, free-running
   * - READY
     - output
     - VIN logic
     - high from 8.15 us after EN until EN falls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VIN
     - 1.5 to 1.95 V
   * - Temperature
     - -40 to 85 C
   * - Load current
     - 0.1 to 5 mA
   * - Load capacitance
     - 20 to 200 pF
   * - EN during a VIN ramp
     - must be low, because nothing else resets the sequencer

Characteristics
---------------

The table below is from the first-cut schematic, before the window drive and the
drawn core, in the run of `.ci/run` on commit d500423. The current figures, on the
extracted core, are in the README's results table (run of commit 3fe3d55). The corners are: tt (1.8 V, 27 C), slow (ss, 1.5 V, -40 C,
resistors and capacitors high) and fast (ff, 1.95 V, 85 C, low).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - slow
     - fast
     - Limit
   * - Settled VOUT error
     - after wake-up, at 5 mA and after the release
     - 3.3 mV
     - 3.4 mV
     - 9.8 mV
     - 24 mV
   * - VOUT
     - 0.1 and 5 mA, VIN 1.5 and 1.95 V
     - 1.196 to 1.199 V
     - 1.197 to 1.199 V
     - 1.190 to 1.194 V
     - 1.176 to 1.224 V
   * - Undershoot
     - 0.1 to 5 mA, 200 pF
     - 127.3 mV
     - 142.6 mV
     - 126.8 mV
     - 150 mV
   * - Overshoot
     - 5 to 0.1 mA, 200 pF
     - 122.5 mV
     - 115.7 mV
     - 138.9 mV
     - 150 mV
   * - Recovery to 12 mV
     - worse of both steps
     - 1.22 us
     - 1.28 us
     - 0.40 us
     - 1 us (stretch)
   * - Phase margin
     - worst of 0.1 and 5 mA, 20, 60 and 200 pF
     - 103.2 deg
     - 104.3 deg
     - 101.5 deg
     - 45 deg
   * - Amplifier phase margin
     - loaded by the core
     - 79.2 deg
     - 85.0 deg
     - 73.9 deg
     - 45 deg
   * - Wake-up
     - EN to VOUT within 2%
     - 6.23 us
     - 4.62 us
     - 4.64 us
     - 10 us at slow
   * - READY margin
     - READY after VOUT is in band
     - 1.92 us
     - 3.53 us
     - 3.51 us
     - at least 0
   * - Ground current
     - 0.1 mA
     - 21.8 uA
     -
     -
     - 40 uA at tt
   * - Shutdown current
     - EN low, CLK running
     -
     -
     - 1.56 uA
     - 5 uA at fast
   * - VOUT error under mismatch
     - 16 samples, magnitude, mean plus 3 sigma
     - 19.5 mV
     -
     -
     - reported


Wake-up
-------

When EN rises, the sequencer enables the bias and the amplifier after 0.25 us and
the core after 0.95 us. The low-side window drive then pulls the pass gate down
and ramps VOUT, and it tapers off over the last 50 to 150 mV below the target, so
VOUT comes into band from below with a peak of 1.24 to 1.28 V with 200 pF
(schematic runs of doc/verification.rst). The spike detector is released at
4.95 us and READY rises at 8.15 us. EN low pulls the pass gate to VIN
and discharges VOUT to 0.12 V in 220 to 335 ns over the three corners (core
development bench benches/dev/core_tb.sp, schematic, with stand-ins for the bias
and the amplifier).

.. image:: img/tran_tt.png

Load steps
----------

The load-step benches switch a res_generic_po leg through an nfet_01v8 whose gate
has 100 ns edges. In the CI run named above the current edge is 27 ns (10 to 90%)
at tt, 32 ns at slow and 27 ns at fast, and the switched leg carries 5.55, 5.06 and
5.90 mA. The static leg draws 100 uA at tt. The second trace
is the same circuit with the four coupling capacitors removed, which is the
comparison the specification asks for.

.. image:: img/steps_tt.png
