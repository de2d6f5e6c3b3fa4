Manrail datasheet
=================

Manrail is a capacitor-less 1.2 V regulator hard macro for a switched core domain
on SKY130. It needs no decoupling beyond the domain's own 200 pF, wakes up from a
single enable pin on a 10 MHz clock, and raises READY once its output is in band.

The core is a flipped voltage follower with an 800/0.18 um pfet_01v8 pass device
and a folded common-gate error stage. MIM capacitors couple VOUT into the paths
that charge and discharge the pass gate, so the gate current rises only while
VOUT moves, and two class-B stages on the same coupling carry the large-signal
boost. A window drive pulls the gate whenever VOUT is more than about 50 mV off
its target, and it also ramps VOUT during the wake-up. The core is drawn and
signed off on its extracted netlist (Magic, capacitance only). The bias generator
and the control-voltage amplifier are schematics with junction areas and
estimated wire loads, and the sequencer is built of kit standard cells.

Every figure below names the run that made it and says whether it comes from the
extracted core, the schematic or the model. The whole-circuit figures marked
"extracted" simulate the drawn core from its extracted netlist together with the
other blocks as schematics.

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
     - ground
   * - VOUT
     - output
     - 1.2 V
     - regulated output, 0.1 to 5 mA into 20 to 200 pF
   * - VREF
     - input
     - 1.2 V
     - reference, a gate input driven through up to 10 kohm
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
     - high from 8.15 us after EN rises until EN falls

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
   * - VREF
     - 1.2 V, through at most 10 kohm
   * - CLK
     - 10 MHz, free-running
   * - EN during a VIN ramp
     - low, because nothing else resets the sequencer

The load must draw at least 0.1 mA, the least load at which the rows are
verified. Below it VOUT still regulates, but only the regulator's own few
microamps pull it back after an overshoot. In the development run limit3
(extracted core, deck load_limit at commit afcde9b), opening the last 0.1 mA with
a 100 ns edge lifted VOUT by 83 mV at tt and 84 mV at fast, to 1.287 and 1.289 V,
and it was back in band 2.5 us later. With no load at all it then settled at
1.2068 V at tt and 1.2062 V at fast, with under 0.3 mV of ripple.

VOUT must not be driven from outside, and VREF must be driven at 1.2 V whenever
EN is high.

Absolute limits
---------------

The regulator has no current limit. A short on VOUT draws what MP passes with
its gate pulled down, and all of it comes from VIN. The figures below are from the
development deck load_limit at commit afcde9b, extracted core, where the gate of a
1000/0.15 um nfet from VOUT to VSS is ramped over 300 us until it is fully on.

.. list-table::
   :header-rows: 1

   * - Corner (run)
     - VOUT leaves the band at
     - VIN current into a short
     - VOUT in the short
   * - tt (limit3)
     - 66 mA
     - 116 mA
     - 94 mV
   * - slow (limit3_slow)
     - 22 mA
     - 43 mA
     - 37 mV
   * - fast (limit3)
     - 94 mA
     - 172 mA
     - 160 mV
   * - fast at -40 C (limit3_fast_cold)
     - 101 mA
     - 167 mA
     - 73 mV

The VIN and VOUT wiring of the core is sized for the 5 mA load (2 um tracks and
3 um spines), so a short or an overload must not be left on VOUT.

Apart from these overload runs, only the operating conditions above have been
simulated. VIN above 1.95 V and temperatures outside -40 to 85 C are not
characterised.

Characteristics
---------------

The corners are tt (1.8 V, 27 C), slow (ss, 1.5 V, -40 C, resistors and
capacitors high) and fast (ff, 1.95 V, 85 C, resistors and capacitors low). Each
figure is the worst over the corners of its row, with the corner in parentheses.

The extracted figures come from the run of ``.ci/run`` on a clean clone at commit
abb57d6 (SIGNOFF OPEN, 28.3 min), the run of the README's results table, except
where a cell names its own run. The schematic figures come from
the runs of the sign-off benches on the schematic at commit d045576 (runs
f_BENCH_CORNER, recorded in Verification runs outside CI, section "Core with the
window drive"). The model figures come from the model bench of the same CI run,
whose transistor step is the extracted core alone with the bias from the bench.
At slow the line bench's measurement stops at the falling step, because VOUT is
still recovering (1.173 V) at the end of the run 6 us later, so signoff reports
no value there, and the slow figures of both line rows were read from the
printout and waveform of run line (``signoff sim signoff/manrail.toml line
--corner tt,slow,fast`` at commit febf445, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 18 14 6 10

   * - Row
     - Condition
     - Limit
     - Extracted
     - Schematic
     - Model
     - Status
   * - function_typical
     - settled VOUT error after wake-up, at 5 mA and after the release, tt
     - at most 24 mV
     - 4.65 mV (tt)
     - 4.8 mV (tt)
     -
     - met
   * - function
     - the same at every corner
     - at most 24 mV
     - 4.90 mV (fast)
     - 5.6 mV (fast)
     -
     - met
   * - undershoot
     - 0.1 to 5 mA, 200 pF
     - at most 150 mV
     - 149.8 mV (slow)
     - 141.8 mV (slow)
     -
     - met
   * - overshoot
     - 5 to 0.1 mA, 200 pF
     - at most 150 mV
     - 154.4 mV (fast)
     - 139.8 mV (fast)
     -
     - missed on the extracted core, pending
   * - phase_margin
     - loop broken at VSNS, 0.1 and 5 mA, 20, 60 and 200 pF
     - at least 45 deg
     - 98.4 deg (fast, 0.1 mA, 200 pF)
     - 97.8 deg (fast)
     -
     - met
   * - vout
     - VIN 1.5 and 1.95 V, 0.1 and 5 mA, nominal devices
     - 1.176 to 1.224 V
     - 1.2005 to 1.2052 V (all)
     - 1.2011 to 1.2055 V (all)
     -
     - met
   * - wake_up
     - EN to VOUT within 2% of final, slow
     - at most 10 us
     - 6.67 us (slow)
     - 6.44 us (slow)
     -
     - met
   * - ready_order
     - READY rising less VOUT entering 2% for good
     - at least 0 us
     - 1.49 us (slow)
     - 1.71 us (slow)
     -
     - met
   * - ground_current
     - VIN current less the load, 0.1 mA, tt
     - at most 40 uA
     - 32.1 uA (tt)
     - 31.0 uA (tt)
     -
     - met
   * - shutdown_current
     - EN low, CLK running, VOUT discharged, fast
     - at most 5 uA
     - 1.57 uA (fast)
     - 1.57 uA (fast)
     -
     - met
   * - vset_stability
     - control-voltage amplifier, loop broken, loaded by the core
     - at least 45 deg
     - 102.4 deg (fast)
     -
     -
     - met
   * - bias_startup
     - lowest bias current from the zero state over its regulating value
     - at least 0.5
     - 0.673 (fast)
     -
     -
     - met
   * - core_undershoot
     - the core alone, 0.1 to 5 mA, 200 pF, 1 uA bias from the bench
     - at most 150 mV
     - 145.2 mV (slow)
     -
     -
     - met
   * - undershoot_model
     - the model's own 0.1 to 5 mA step
     - at most 150 mV
     -
     -
     - 147.7 mV (slow; tt 129.2, fast 135.6)
     - met
   * - model_agreement
     - model against transistors on the same step, tt
     - at most 20 mV
     - 136.0 mV on the core alone (tt)
     -
     - 6.8 mV (tt; 2.5 at slow, 6.4 at fast)
     - met
   * - logic_bench, logic_reset, logic_route, logic_setup, logic_hold
     - sequencer bench and reset test in Icarus, stock OpenROAD flow with a 5%
       derate
     - 0 failures, 0 unknown outputs, 0 violations, slack at least 0
     -
     -
     -
     - met (0, 0, 0, setup 19.48 ns, hold 0.142 ns at the fast corner)
   * - undershoot_stretch
     - as undershoot
     - at most 80 mV (stretch)
     - 149.8 mV (slow)
     - 141.8 mV (slow)
     -
     - missed
   * - recovery_stretch
     - back within 12 mV, worse of both steps
     - at most 1 us (stretch)
     - 2.35 us (fast)
     - 2.26 us (slow)
     -
     - missed
   * - nocap_undershoot, nocap_overshoot, nocap_recovery
     - coupling capacitors removed, reported
     -
     -
     - 299.1 mV, 272.9 mV, 1.86 us (fast)
     -
     - reported
   * - vout_mismatch
     - untrimmed VOUT error, 16 seeds, mean plus 3 sigma, tt
     - 24 mV, reported
     - none
     -
     -
     - one seed (sample 14) does not settle, pending
   * - psrr_1khz
     - VIN ripple rejection at 1 kHz, 0.1 and 5 mA, 200 pF
     - reported
     - 38.3 dB (slow, 5 mA), 40.7 dB at tt, CI run
     -
     -
     - reported
   * - psrr_100khz
     - the same at 100 kHz
     - reported
     - 3.2 dB (slow, 0.1 mA), 4.2 dB at tt, CI run
     -
     -
     - reported
   * - psrr_1mhz
     - the same at 1 MHz
     - reported
     - 0.30 dB (slow, 0.1 mA), 0.47 dB at tt, CI run
     -
     -
     - reported
   * - line_up
     - 1 us VIN step 1.5 to 1.95 V, 5 mA
     - reported
     - 279.2 mV (slow, run line), 244.2 mV at tt
     - 279.0 mV (slow)
     -
     - reported
   * - line_down
     - 1 us VIN step 1.95 to 1.5 V, 5 mA
     - reported
     - 350.9 mV (slow, waveform of run line), 267.7 mV at tt
     - 337 mV (slow, from the waveform)
     -
     - reported

The nocap figures are from the comparison copy, which is the schematic core less
its four coupling capacitors, so they sit in the schematic column. The overshoot
at fast, the line step and the mismatch seed that does not regulate are open
items of the pending list.

The drawn core measures 158.4 x 199.7 um (31,623 um\ :sup:`2`), with zero DRC
errors in KLayout and Magic and an LVS match.

Wake-up and power-down
----------------------

When EN rises, the sequencer enables the bias and the amplifier after 0.25 us and
the core after 0.95 us. The low-side window drive then pulls the pass gate down
and ramps VOUT, and it tapers off over the last 50 to 150 mV below the target, so
VOUT comes into band from below with a peak of 1.24 to 1.28 V with 200 pF
(schematic runs of commit d045576). The spike detector is released at 4.95 us and
READY rises at 8.15 us. EN low pulls the pass gate to VIN and discharges VOUT to
0.12 V in 220 to 335 ns over the three corners (core development bench core_tb,
schematic, with stand-ins for the bias and the amplifier).

.. figure:: img/sheet_tran.png

   VOUT through the wake-up and both load steps at tt, slow and fast, 200 pF,
   extracted core (CI run of commit abb57d6). The band is 1.176 to 1.224 V.

Load steps
----------

The load-step benches switch a res_generic_po leg through an nfet_01v8 whose gate
has 100 ns edges. In the CI run of commit abb57d6 the current edge is 27 ns
(10 to 90%) at tt, 32 ns at slow and 27 ns at fast, and the switched leg carries
5.58, 5.08 and 5.96 mA. The static leg draws 100 uA at tt. The second plot puts the same circuit with its four
coupling capacitors removed beside the main one.

.. figure:: img/sheet_nocap.png

   Both load steps at tt with and without the coupling capacitors, 200 pF
   (CI run of commit abb57d6). The run with the capacitors uses the extracted
   core, and the comparison copy is the schematic core less its coupling
   capacitors.

Regulation
----------

.. figure:: img/sheet_dc.png

   Settled VOUT at 0.1 and 5 mA and at VIN 1.5 and 1.95 V, nominal devices,
   extracted core (CI run of commit abb57d6).

.. figure:: img/sheet_line.png

   1 us VIN step from 1.5 to 1.95 V and back at 5 mA, regulator without the
   sequencer, extracted core (CI run of commit abb57d6).

Stability and supply rejection
------------------------------

.. figure:: img/sheet_loop.png

   Loop gain and phase with the loop broken at VSNS, at the case with the least
   phase margin, extracted core (CI run of commit abb57d6).

.. figure:: img/sheet_psrr.png

   Rejection of VIN ripple at VOUT with the loop closed, 0.1 and 5 mA, 200 pF,
   extracted core (CI run of commit abb57d6). The sequencer's outputs that sit at VIN carry
   the ripple too.

The rejection follows the loop gain. It is about 48 dB at 100 Hz, falls by 20 dB
a decade, and is nearly gone at the loop's crossover near 0.2 MHz. Between about
0.3 and 3 MHz VOUT carries the whole ripple, and at the worst point up to 0.25 dB
more than VIN (0.1 mA). A supply with ripple in that band needs its own filter
ahead of VIN.

Model
-----

The Verilog-A model (model/manrail.va, parameters fitted at the same corner from
block runs of the extracted core) is compared with the transistors on the core's
own 0.1 to 5 mA step. In the CI run of commit abb57d6 it undershoots 129.2 / 147.7 /
135.6 mV at tt / slow / fast against 136.0 / 145.2 / 142.0 mV on the transistors,
6.8 / 2.5 / 6.4 mV apart, and its step runs in 0.3 to 0.4 s against 11 to 13 s for the
transistors. It is fitted for the undershoot and not for what follows (read from
the model_step and transistor_step raw files of that run): its rebound
peaks 21 mV higher at tt and 25 mV higher at fast, 0.1 us after the step it is
39 mV below the transistors at tt and 20 mV above them at slow, and 1 us after the
step it is still 3 to 11 mV from them, when they are within 2.4 mV of their level
at the end of the run. Use it for the depth of a fast load step, not for the
recovery or the overshoot.

.. figure:: img/sheet_model.png

   The core's 0.1 to 5 mA step at tt, 200 pF, Verilog-A model against the
   extracted core (CI run of commit abb57d6).

Layout
------

.. figure:: img/layout_core.png
   :width: 100%

   The drawn core, 158.4 x 199.7 um (layout/plot_core.py on the GDS of
   ``make layout``).
