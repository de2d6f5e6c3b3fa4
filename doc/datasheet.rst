Manrail datasheet
=================

Manrail is a capacitor-less 1.2 V regulator hard macro for a switched core domain
on SKY130. It needs no decoupling beyond the domain's own 200 pF, wakes up from a
single enable pin on a 10 MHz clock, and signals READY once its output is in band.

Every figure below comes from the schematic, simulated in ngspice with junction
areas and estimated wire loads and with the sequencer as kit standard cells. The
core is not drawn yet, so no figure is from an extracted layout, and there is no
model yet. Each figure names the run that made it.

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

CHARACTERISTICS_TABLE

Wake-up
-------

When EN rises, the sequencer enables the bias and the amplifier after 0.25 us and
the core after 0.95 us. A start-up boost then ramps VOUT at 0.5 to 1 V/us until a
replica of the sense transistor sees VOUT near its target. The spike detector is
released at 4.95 us and READY rises at 8.15 us. EN low pulls the pass gate to VIN
and discharges VOUT through about 1.5 kohm in about 0.3 us.

.. image:: img/tran_tt.png

Load steps
----------

The load-step benches switch a res_generic_po leg through an nfet_01v8 whose gate
has 100 ns edges. The current edge is 24 ns (10 to 90%) at tt. The second trace
is the same circuit with the four coupling capacitors removed, which is the
comparison the specification asks for.

.. image:: img/steps_tt.png
