Manrail design
==============

Manrail is a capacitor-less 1.2 V regulator for the switched core domain of a
SKY130 microcontroller. It runs from VIN = 1.5 to 1.95 V over -40 to 85 C and
serves 0.1 to 5 mA into the domain's own 200 pF. The core is a flipped voltage
follower (FVF) with a folded common-gate error stage, after "An
Output-Capacitorless Low-Dropout Regulator With Direct Voltage-Spike Detection"
(Sections II and III). MIM capacitors couple VOUT into the bias paths that charge
and discharge the pass gate, so the gate current rises only while VOUT moves.

The figures quoted below are from the schematic. Those of the sign-off rows come
from the CI run named in the README, the others from the development and check
runs recorded in doc/verification.rst.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Ports
   * - manrail_core
     - spice/manrail_core.spice
     - VIN VSS VOUT VSNS VS3 IFIX IUP IDN IC2 CORE_EN CORE_EN_N HOLD HOLD_N START START_N
   * - manrail_bias
     - spice/manrail_bias.spice
     - VIN VSS VOUT BIAS_EN BIAS_EN_N IFIX IUP IDN IC2 IAMP
   * - manrail_vset
     - spice/manrail_vset.spice
     - VIN VSS VREF FB OUT IAMP BIAS_EN BIAS_EN_N
   * - manrail_seq
     - rtl/manrail_seq.sv, synthesised to build/seq/manrail_seq.spice
     - VIN VSS EN CLK BIAS_EN BIAS_EN_N CORE_EN CORE_EN_N HOLD HOLD_N START START_N READY
   * - manrail_analog, manrail
     - spice/manrail.spice
     - manrail_analog keeps VSNS and FB apart for the loop benches. manrail
       (VIN VSS VOUT VREF EN CLK READY) ties VSNS to VOUT and FB to VS3.

.. list-table:: Macro pins
   :header-rows: 1

   * - Pin
     - Level
     - Function
   * - VIN
     - 1.5 to 1.95 V
     - input rail, also the logic supply
   * - VSS
     - 0 V
     - ground
   * - VOUT
     - 1.2 V
     - 0.1 to 5 mA, 20 to 200 pF
   * - VREF
     - 1.2 V
     - gate input only, driven through 10 kohm
   * - EN
     - VIN logic
     - high wakes the regulator, low powers it down at once. EN must be low while
       VIN ramps.
   * - CLK
     - VIN logic
     - 10 MHz, free-running
   * - READY
     - VIN logic
     - high once the fixed count has elapsed after EN

Core
----

MP (pfet_01v8, 800/0.18 um) passes the load current. MC1 (pfet_01v8_lvt, 20/4 um
in its own n-well tied to its source) senses VOUT at its source through VSNS with
its gate at VSET. Its drain, node A, is folded by the common-gate nfet MC2 into
the pass gate VG. MUP3 sources the UP path's current into VG, MDN3 and the fixed
sink MFIX1 take current out of node A. The two sinks at node A (MFIX1 and MDN3), the
VSET sink and the IFIX reference all see about 0.23 V of VDS, through cascodes
biased from IC2, so MC1 carries exactly I0 at balance.

The control-voltage generator sets VSET = VREF - VSG(MC3). MC3 is a diode of
MC1's size, drawn beside it, sunk by a copy of IFIX, and its source VS3 is held at
VREF by manrail_vset. VOUT = VSET + VSG(MC1) = VREF, and the offset is the VSG
difference of MC1 and MC3.

The Miller capacitor CM (about 12 pF of MIM plus MP's Cgd) runs from VG to VOUT,
MP's drain. Only MC1, the four coupling capacitors and their paths sit on VSNS, so
a loop break at VSNS measures the regulation loop that the phase budget describes.

Spike detection
---------------

Two kinds of spike path act on the pass gate.

The paths of Fig. 4 and Fig. 5(a) of the paper idle at half their references. The
gate of MUP1 (nfet) is biased through RUP from the IUP diode and coupled to VSNS
through CUP (about 1.9 pF). The gate of MDN1 (pfet at VIN) is biased through RDN
from the IDN diode and coupled through CDN. A drop of VOUT cuts the UP current into
VG and raises the DN current out of node A. RUP and RDN are about 85 kohm, so the
RC corners sit near 1 MHz and the tail they leave after a step is short.

Two class-B gain stages carry the large-signal boost. In the DN stage, CDG (2 pF)
couples VSNS to the source of the common-gate nfet MGD, whose load is a small lvt
pfet diode with a source resistor to VIN. A VOUT drop pulls current through MGD,
the load voltage grows faster than the log of that current, and MDB turns on from
a fraction of a microamp to tens of microamps within about 40 mV of spike. MDBS
copies MDB 18 times straight into VG. A pfet_01v8 diode across the load caps its
swing (about 0.75 V at tt, 0.5 V at fast), so the DN drive does not grow with VIN
and corner. The UP stage mirrors this with opposite devices, a 1 pF coupling
capacitor CUG and an 8 times copy MUBS from VIN into VG. A static replica of each
stage sinks twice the stage's idle output, so MDBS and MUBS are off at rest at
every corner. Both stages are held off while HOLD is high.

The stages are sized so that each stops pulling VG soon after VOUT turns. Larger
outputs (24 and 16 times) and slower load diodes moved VG past the level MP needed,
and the rebound of VOUT then fired the other stage, so VOUT rang after each step
and, at 20 pF, went into a limit cycle. The DN stage's I times R of about 40 mV
keeps the 0.5 V/us fall of VOUT at 0.1 mA after an overshoot from firing it.

Bias generator
--------------

I0 = (VOUT - VSG(MB)) / RB, with MB an lvt pfet (well at VIN) and RB about
0.7 Mohm of res_high_po, so RB keeps 0.43 V at the slow corner. CB (3.2 pF) ties
MB's gate to VOUT, so the copies hold their VSG through a spike. The generator hands
out currents, not voltages: IFIX, IUP, IC2 and IAMP are lvt pfet copies from VIN,
IDN an nfet copy to VSS. The mirror references live in the core beside their copies.

Because I0 is zero while VOUT is zero, a reference branch from VIN (an lvt diode
into a copy of RB) injects current into the nfet reference. A detector compares a
half copy of I0 with a trip current IT and cuts the branch once I0 passes it. IT
comes from a self-biased loop in which IT times RT (a copy of RB, so resistor
corners cancel) equals the gate-voltage difference of two nfets of unequal
density, so it moves only about 3% over VIN. A small trim branch takes part of the
loop's feed where the lvt threshold sits above the nfet's (about 80 nA at slow and
-40 C), which keeps the trip below the final I0 there. The hand-over trips at 0.54
to 0.89 of the final I0 over the corners, VIN and temperature crossings, and it
latches until BIAS_EN falls. BIAS_EN low turns off the bias, the trip loop, the
start-up branch and the amplifier.

Control-voltage amplifier
-------------------------

A unity-gain buffer with an nmos pair (2/2 um), an lvt pfet mirror load and an
lvt pfet driver into VS3. The lvt load keeps the pair's drains near 0.74 V, so the
pair stays out of triode at VIN 1.5 V. Miller compensation of 2 pF with about
100 kohm in series puts the zero in the left half-plane. Its tail is a copy of IAMP.

Wake-up
-------

EN low resets the sequencer asynchronously, so every output falls at once and
HOLD is preset high. After EN rises, a two-flop synchroniser opens the clock gate
(sky130_fd_sc_hd__dlclkp_4) and a 7-bit counter on the gated clock sets registered
outputs. The gate closes at the READY count, so in steady state only the first
synchroniser stage and the gate see CLK.

.. list-table::
   :header-rows: 1

   * - Count
     - Time after EN
     - Event
   * - 1
     - 0.25 us
     - BIAS_EN: bias, start-up branch and amplifier on
   * - 8
     - 0.95 us
     - CORE_EN, START: VG released, detector held, boost on
   * - 48
     - 4.95 us
     - START and HOLD fall: boost off for good, detector released
   * - 80
     - 8.15 us
     - READY, clock gate closed

While START is high the boost sink (a 12 times copy of IFIX) pulls VG down, and
VOUT ramps through CM, at about 0.5 V/us at slow and 3.5 V/us at fast. The UP and DN mirrors are shut while the
boost runs. A replica of MC1 (same size, gate at VSET, source at VOUT) conducts
once VOUT nears its target, and pulls the boost's enable node BG low once its
current passes a half-I0 sink, so VOUT and not the count ends the boost. The count
still releases the detector hold. Power-down (CORE_EN low) pulls VG to VIN through
a pfet and discharges VOUT through an nfet and a res_high_po in 220 to 335 ns.

Changes since the reviewed plan
-------------------------------

- CM moved from VSNS to VOUT (review finding R13).
- The replica of MC1 ends the start-up boost (R14).
- MC1, MC3 and the replica are pfet_01v8_lvt in their own wells, because a
  pfet_01v8 needed 1.05 to 1.15 V of VSG at 1 uA and left no headroom for the
  sink under VSET.
- The class-B gain stages act on VG directly, beside the paper's spike paths,
  which now idle at half their references.
- Cascodes from IC2 equalise the VDS of every I0 sink.
- The sequencer has both polarities of each control and a HOLD register preset by EN.
