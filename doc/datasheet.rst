Manrail datasheet
=================

Manrail is a capacitor-less 1.2 V regulator hard macro for a switched core domain
on SKY130. It needs no decoupling beyond the domain's own 200 pF, wakes up from a
single enable pin on a 10 MHz clock, and raises READY once its output is in band.

The core is a flipped voltage follower with an 800/0.18 um pfet_01v8 pass device
and a folded common-gate error stage. MIM capacitors couple VOUT into the paths
that charge and discharge the pass gate, so the gate current rises only while
VOUT moves, and two gain stages carry the large-signal drive: each follows the
slope of VOUT and stops as soon as VOUT turns. A window drive pulls the gate
whenever VOUT is 50 to 70 mV or more off its target, and it also ramps VOUT during
the wake-up. The core is drawn and signed off on its extracted netlist (Magic,
capacitance only). The bias generator and the control-voltage amplifier are
schematics with junction areas and estimated wire loads, and the sequencer is built
of kit standard cells.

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
microamps pull it back after an overshoot. In the development run ll (extracted
core, deck load_limit, commit 98162ed), opening the last 0.1 mA with a 100 ns edge
lifted VOUT by 59 mV at tt, 56 mV at slow and 74 mV at fast, and with no load at
all it then settled at 1.2017, 1.2025 and 1.2025 V with under 0.8 mV of ripple.

VOUT must not be driven from outside, and VREF must be driven at 1.2 V whenever
EN is high.

Absolute limits
---------------

The regulator has no current limit. A short on VOUT draws what MP passes with
its gate pulled down, and all of it comes from VIN. The figures below are from the
development deck load_limit at commit 98162ed, extracted core (runs ll and llc),
where the gate of a 1000/0.15 um nfet from VOUT to VSS is ramped over 300 us until
it is fully on.

.. list-table::
   :header-rows: 1

   * - Corner (run)
     - VOUT leaves the band at
     - VIN current into a short
     - VOUT in the short
   * - tt (ll)
     - 79 mA
     - 116 mA
     - 94 mV
   * - slow (ll)
     - 27 mA
     - 44 mA
     - 37 mV
   * - fast (ll)
     - 117 mA
     - 172 mA
     - 160 mV
   * - fast at -40 C (llc)
     - 119 mA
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
d596ce4 (SIGNOFF PASS for both configurations), the run of the README's results
table, and its waveforms drew the plots below. The control-voltage amplifier is the
single-stage OTA of commit dc661b7, and in commit d596ce4 the UP stage's reference
diode MUXR runs at 3 I0 and MDBK is three copies of MUX. The schematic ground
current is from run iq01_fix on that netlist. The schematic figures of the other
amplifier rows (vset_stability, line_up, line_down) come from the schematic of
commit dc661b7 (runs fin_sch and l9, doc/verification.rst, section
"Control-voltage amplifier"). The other schematic figures are from run sch, on the
netlist of commit 285d507 with the Miller amplifier, and were not rerun. The model
figures come from the model bench of the CI run, whose transistor step is the
extracted core alone with the bias from the bench.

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
     - 1.13 mV (tt)
     - 1.83 mV (tt, Miller)
     -
     - met
   * - function
     - the same at every corner
     - at most 24 mV
     - 1.58 mV (fast)
     - 2.14 mV (fast, Miller)
     -
     - met
   * - undershoot
     - 0.1 to 5 mA, 200 pF, load switch nfet_01v8 W 40 um L 0.15 um, 100 ns gate
       edges, 23 to 26 ns current edge
     - at most 150 mV
     - 133.0 mV (fast; tt 124.2, slow 116.4)
     - 121.4 mV (fast, Miller)
     -
     - met at tt, slow and fast; missed at the slow process, 85 C, VIN 1.95 V
       (row undershoot_slow_hot below)
   * - undershoot_slow_hot
     - the same step at ss with passives high, 85 C, VIN 1.95 V, 18 um leg for
       5 mA, 0.5 ns steps, regulator without the sequencer
     - at most 150 mV
     - 151.5 mV (run hot_3e68500 and the CI run of commit 9405156, with the leg
       at 5.04 mA)
     -
     -
     - missed by 1.5 mV
   * - overshoot
     - 5 to 0.1 mA, 200 pF, the same switch and edges
     - at most 150 mV
     - 130.4 mV (fast; tt 123.4, slow 117.4)
     - 119.1 mV (fast, Miller)
     -
     - met
   * - phase_margin
     - loop broken at VSNS, 0.1 and 5 mA, 20, 60 and 200 pF
     - at least 45 deg
     - 69.0 deg (fast, 0.1 mA, 200 pF)
     - 73.0 deg (fast, Miller)
     -
     - met
   * - vout
     - VIN 1.5 and 1.95 V, 0.1 and 5 mA, nominal devices
     - 1.176 to 1.224 V
     - 1.1966 to 1.2021 V (all)
     - 1.2009 to 1.2022 V (all, Miller)
     -
     - met
   * - wake_up
     - EN to VOUT within 2% of final, slow
     - at most 10 us
     - 3.66 us (slow)
     - 4.21 us (slow, Miller)
     -
     - met
   * - ready_order
     - READY rising less VOUT entering 2% for good
     - at least 0 us
     - 4.50 us (slow)
     - 3.94 us (slow, Miller)
     -
     - met
   * - ground_current
     - VIN current less the load, 0.1 mA, tt
     - at most 40 uA
     - 36.3 uA (tt)
     - 36.0 uA (tt, run iq01_fix)
     -
     - met
   * - shutdown_current
     - EN low, CLK running, VOUT discharged, fast
     - at most 5 uA
     - 0.92 uA (fast)
     - 0.90 uA (fast, Miller)
     -
     - met
   * - vset_stability
     - control-voltage amplifier, loop broken, loaded by the core
     - at least 45 deg
     - 74.4 deg (fast)
     - 74.3 deg (fast)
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
     - 142.4 mV (fast; tt 123.2, slow 106.0)
     - 131.7 mV (fast, Miller)
     -
     - met
   * - undershoot_model
     - the model's own 0.1 to 5 mA step
     - at most 150 mV
     -
     -
     - 137.0 mV (fast; tt 120.9, slow 104.4)
     - met
   * - model_agreement
     - model against transistors on the same step, tt
     - at most 20 mV
     - 123.2 mV on the core alone (tt)
     -
     - 2.29 mV (tt; 1.56 at slow, 5.40 at fast)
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
     - 133.0 mV (fast)
     - 121.4 mV (fast, Miller)
     -
     - missed
   * - recovery_stretch
     - back within 12 mV, worse of both steps
     - at most 1 us (stretch)
     - 1.84 us (tt; slow 1.83, fast 0.27)
     - 2.42 us (slow, Miller)
     -
     - missed
   * - nocap_undershoot, nocap_overshoot, nocap_recovery
     - coupling capacitors removed, reported
     -
     -
     - 299.5 mV, 267.8 mV (fast), 1.46 us (fast)
     -
     - reported
   * - vout_mismatch
     - untrimmed VOUT error, 16 seeds, 3 sigma, tt
     - 24 mV, reported
     - 18.8 mV (-12.8 to +12.7 mV), every seed regulates on the dc bench,
       which never steps the load
     -
     -
     - reported
   * - release_mismatch
     - VOUT 4 to 8 us after the 5 to 0.1 mA release against its level before the
       step, 100 draws, tt
     - at most 12 mV
     - 1.02 mV (draw 59), every draw regulates
     -
     -
     - met
   * - psrr_1khz
     - VIN ripple rejection at 1 kHz, 0.1 and 5 mA, 200 pF
     - reported
     - 38.4 dB (slow, 5 mA), 45.0 dB at tt
     -
     -
     - reported
   * - psrr_100khz
     - the same at 100 kHz
     - reported
     - 11.2 dB (slow, 5 mA), 12.3 dB at tt
     -
     -
     - reported
   * - psrr_1mhz
     - the same at 1 MHz
     - reported
     - -0.02 dB (slow, 0.1 mA), 0.17 dB at tt
     -
     -
     - reported
   * - line_up
     - 1 us VIN step 1.5 to 1.95 V, 5 mA
     - reported
     - 130.2 mV (slow; tt 114.0, fast 116.4), back within 2% in 2.69 us
     - 121.2 mV (slow, run l9), 2.76 us
     -
     - reported
   * - line_down
     - 1 us VIN step 1.95 to 1.5 V, 5 mA
     - reported
     - 243.1 mV (slow; tt 159.5, fast 132.0), back within 2% in 3.357 us
     - 185.1 mV (slow, run l9), 2.70 us
     -
     - reported

The nocap figures are from the comparison copy, which is the schematic core less
its four coupling capacitors, so they sit in the schematic column. The line step,
the second rise of VOUT after the release and the 20 pF release are open items of
the pending list.

The drawn core measures 224.6 x 109.2 um (24,532 um\ :sup:`2`), with zero DRC
errors in KLayout and Magic and an LVS match.

Wake-up and power-down
----------------------

When EN rises, the sequencer enables the bias and the amplifier after 0.25 us and
the core after 0.95 us. The output discharge stays on until the pass device starts
to conduct, so the gate's first swing does not pull a floating VOUT below ground:
the lowest VOUT during the wake-up is -9, -8 and -7 mV with 200 pF at tt, slow
and fast (CI run of commit d596ce4), and -15, -10 and -16 mV with 20 pF (extracted
core, run t20, netlist of commit 4f26179). The low-side
window drive then pulls the pass gate down and ramps VOUT, and it tapers off over
the last 70 to 150 mV below the target, so VOUT comes into band from below with a
peak of 1.20 to 1.23 V with 200 pF. The spike detector is released at 4.95 us and
READY rises at 8.15 us. EN low pulls the pass gate to VIN and discharges VOUT
through the discharge switch.

.. figure:: img/sheet_tran.png

   VOUT through the wake-up and both load steps at tt, slow and fast, 200 pF,
   extracted core (CI run of commit d596ce4). The band is 1.176 to 1.224 V.

Load steps
----------

The load-step benches switch a res_generic_po leg (W 5 um, L 20 um) through an
nfet_01v8 of W 40 um and L 0.15 um (four fingers) whose gate has 100 ns edges. In
the CI run of commit d596ce4 the current edge is 23 ns (10 to 90%) at tt, 24 ns at
slow and 26 ns at fast, and the switched leg carries 5.57, 5.07 and 5.95 mA. The
static leg draws 100 uA at tt. The specification leaves the switch's size open,
and the undershoot and overshoot rows hold for this one. A stiffer switch gives a
faster current edge from the same 100 ns gate edge, and with it more undershoot.

After the 0.1 to 5 mA step VOUT rises back above its level once, by 90, 67 and
65 mV at tt, slow and fast, and is within 12 mV after 0.05, 0.63 and 0.06 us. After
the release it falls back at the load's 0.5 V/us, then rises a second time by
81 mV at tt, 98 mV at slow and 9 mV at fast (read from the tran raw files of that
run), and is within 12 mV after 1.84, 1.83 and 0.27 us.
With 20 pF the wake-up meets its rows (in band 1.7 to 3.7 us after EN, READY
4.4 us or more after that). After the release VOUT overshoots 137.5, 122.1 and
150.3 mV at tt, slow and fast, dips 56, 46 and 27 mV below its level, rises a
second time to 135, 110 and 83 mV over it and is back within 12 mV after 1.96,
0.91 and 1.32 us (extracted core, run t20 of ``make records-edges``, netlist of
commit 4f26179, the circuit of commit d596ce4). The overshoot at fast is 0.3 mV
over the 150 mV that the overshoot row sets for 200 pF. This is an open item of
the pending list.

The crossings of the development configuration were run on the same netlist
(runs x_* of ``make records-edges``): slow at 85 C, slow at 85 C and 1.95 V,
fast at -40 C, fast at 1.5 V, slow at 1.95 V, ss_rclow and ff_rchigh, the whole
circuit and the core alone, with longer legs where the sign-off leg carries less
than 5 mA. On the tran bench every one of them meets the undershoot, overshoot,
wake-up and READY rows. At slow, 85 C and 1.95 V the undershoot is 149.9 mV on the
tran bench's 2 ns steps and 151.5 mV with 0.5 ns steps on the release bench, which
misses (row undershoot_slow_hot). On the core alone at ff_rchigh with an 18 um leg
it is 149.6 mV, on 2 ns steps. At the slow process with VIN at 1.95 V (-40 C,
passives high) VOUT regulates after the release but comes back slowly: it
rings in a decaying sawtooth of about 0.3 us with peaks of 121, 122, 114 and
97 mV over its level, then sinks at about 13 mV/us and is back within 12 mV
3.8 us after the release (run x_slow_1v95). The
crossings are an open item of the pending list.

The second plot puts the same circuit with its four coupling capacitors removed
beside the main one.

.. figure:: img/sheet_nocap.png

   Both load steps at tt with and without the coupling capacitors, 200 pF
   (CI run of commit d596ce4). The run with the capacitors uses the extracted
   core, and the comparison copy is the schematic core less its coupling
   capacitors.

A slower load edge is easier on the regulator. With gate edges of 1 us and 10 us
the undershoot and overshoot are smaller than with the 100 ns edge of the
load-step benches at every corner, and the largest figure on a slow edge is
118.3 mV, on the 1 us release at fast.

.. figure:: img/sheet_edges.png

   Undershoot and overshoot against the gate edge of the load leg (0.1 to 5 mA
   and back, 200 pF), regulator without the sequencer, at tt, slow and fast,
   extracted core (development deck edges, run edges of ``make records-edges``,
   netlist of commit 4f26179, the circuit of commit d596ce4). The dashed line is the 150 mV limit of the
   100 ns step.

Regulation
----------

.. figure:: img/sheet_dc.png

   Settled VOUT at 0.1 and 5 mA and at VIN 1.5 and 1.95 V, nominal devices,
   extracted core (CI run of commit d596ce4). VOUT moves by 3 to 5 mV from VIN 1.5
   to 1.95 V, the single-stage control-voltage amplifier's line term.

.. figure:: img/sheet_line.png

   1 us VIN step from 1.5 to 1.95 V and back at 5 mA, regulator without the
   sequencer, extracted core (CI run of commit d596ce4). VOUT is back within 2%
   2.1 to 2.7 us after the rising step and 1.9 to 3.4 us after the falling one
   (3.357 us at slow, an open item of the pending list).

Mismatch
--------

Under mismatch VOUT moves with the offsets of the control-voltage amplifier and of
the core's replicas, and the gain stages' thresholds move with their devices. The
table gives for each corner the bound at 3 sigma over the seeds (mean +- 3 sigma
for the signed errors, mean - 3 sigma for the READY margin, mean + 3 sigma for
the rest) and the worst seed with its figure. The tt column is CI's vout_mismatch
row, from the CI run of commit 65d94cc (the Miller amplifier of commit 1f4b526 gave
3 sigma 10.73 mV there), before MUXR went to 3 I0. In the CI run of commit d596ce4
the same row gives 18.8 mV, with seeds from -12.8 to +12.7 mV. The slow and fast columns are the whole-circuit record
mm_tran8 on the netlist of commit dc661b7, outside CI (doc/verification.rst,
section "Mismatch records, second version"). Every figure comes from the
extracted core, with the other blocks as schematics.

.. The table and the Runs line below are printed by
   python3 -m manrail.records sheet "CI run of commit 65d94cc=CI_RUN/spec/mismatch"
   build/rec/mm_tran8 --samples 16,8 (make records-mismatch-sheet without the dc run).

.. list-table:: VOUT error and load steps under mismatch
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VOUT error, dc bench (mV), mean +- 3 sigma
     - -17.50 to +18.31, worst -15.53 (seed 6)
     - not run
     - not run
   * - \|VOUT error\|, dc bench (mV), mean + 3 sigma, the vout_mismatch row's statistic
     - 16.23
     - not run
     - not run
   * - VOUT error at 0.1 mA, whole circuit (mV), mean +- 3 sigma
     - not run
     - -27.40 to +22.36, worst -18.57 (seed 6)
     - -22.64 to +22.69, worst -14.44 (seed 6)
   * - Settled VOUT error, whole circuit (mV), mean + 3 sigma
     - not run
     - 16.18, worst 9.52 (seed 2), no value on seeds 6, 7, 8
     - 20.83, worst 15.04 (seed 6)
   * - Undershoot, whole circuit (mV), mean + 3 sigma
     - not run
     - 125.8, worst 120.9 (seed 1)
     - 143.0, worst 136.3 (seed 1)
   * - Overshoot, whole circuit (mV), mean + 3 sigma
     - not run
     - 375.6, worst 286.6 (seed 6)
     - 144.9, worst 134.5 (seed 7)
   * - Wake-up, whole circuit (us), mean + 3 sigma
     - not run
     - 4.79, worst 4.40 (seed 4)
     - 2.34, worst 2.07 (seed 7)
   * - READY margin, whole circuit (us), mean - 3 sigma
     - not run
     - 3.37, worst 3.75 (seed 4)
     - 5.81, worst 6.08 (seed 7)

Runs: CI run of commit 65d94cc (tt, 16 seeds, extracted core); mm_tran8 (slow, fast, 8 seeds, extracted core).

At slow, seeds 6 and 8 do not regulate after the 5 to 0.1 mA release on that
netlist, which has MUXR at I0 and was not run again. VOUT
passes 1.4 V within 2.5 us and stays between 1.39 and 1.47 V in a limit cycle of
53 and 64 mV peak to peak until the run ends 8 us after the release, so they print no
settled error, and their overshoot (286.6 and 258.1 mV) is the top of that climb.
Seed 7 falls back and is within 12 mV of 1.2 V about 6 us after the release, too
late for the bench's quiet window. Every seed at fast regulates. The 3 sigma bound
of the settled error at slow covers the five seeds that print one. The dc bench at
slow and fast was not run on this netlist. The error at 0.1 mA spreads wider at
slow than the dc bench's at tt (3 sigma bounds -27.4 and -17.5 mV), and the bound
at slow lies beyond the 24 mV band, though no seed of the eight does. These
misses are open items of the pending list.

At tt the release under mismatch is held by its own row, release_mismatch, which
runs the regulator without the sequencer through both load steps on 100 draws and
requires VOUT to be back within 12 mV of its level before the step 4 to 8 us after
the release. With MUXR at I0, draws 12 and 69 lost regulation there and climbed to
1.76 V. In the CI run of commit d596ce4 every draw regulates, the worst within
1.02 mV. The same 100 draws at fast all regulate, but at slow two of them (17 and
84) still settle into a limit cycle between 1.40 and 1.48 V after the release, and
two more come back within 12 mV only 5 to 7 us after it (run rel100_sf, outside
CI). This is an open item of the pending list.

Stability and supply rejection
------------------------------

.. figure:: img/sheet_loop.png

   Loop gain and phase with the loop broken at VSNS, at the case with the least
   phase margin, extracted core (CI run of commit d596ce4).

.. figure:: img/sheet_psrr.png

   Rejection of VIN ripple at VOUT with the loop closed, 0.1 and 5 mA, 200 pF,
   extracted core (CI run of commit d596ce4). The sequencer's outputs that sit at
   VIN carry the ripple too.

The loop crosses over at 0.46, 0.40 and 0.52 MHz at 0.1 mA and 200 pF (tt, slow,
fast). The rejection is 38 to 46 dB at 1 kHz, where the single-stage
control-voltage amplifier's driver sets it (the Miller amplifier gave 46 to 50 dB),
11 to 14 dB at 100 kHz, and gone at 1 MHz (-0.02 to 1.5 dB). A supply with ripple
near 1 MHz needs its own filter ahead of VIN.

Model
-----

The Verilog-A model (model/manrail.va, parameters fitted at the same corner from
block runs of the extracted core) is compared with the transistors on the core's
own 0.1 to 5 mA step. In the CI run of commit d596ce4 it undershoots 120.9 / 104.4 /
137.0 mV at tt / slow / fast against 123.2 / 106.0 / 142.4 mV on the transistors,
2.3 / 1.6 / 5.4 mV apart. In the CI run of commit 65d94cc its step ran in 0.32 to
0.33 s against 12.8 to 14.6 s for the transistors. It is fitted for the undershoot and not for what
follows: its level before the step sits 7.5 mV above the transistors' at tt, its
rebound peaks 29 mV higher, 0.2 to 0.8 us after the step it is still 30 to 41 mV
above them, and 2 us after the step 10 mV (model_step and transistor_step raw files of
the CI run of commit 285d507, whose model bench gave the same figures). Use it for
the depth of a fast load step, not for the recovery or the overshoot.

.. figure:: img/sheet_model.png

   The core's 0.1 to 5 mA step at tt, 200 pF, Verilog-A model against the
   extracted core (CI run of commit d596ce4).

Layout
------

.. figure:: img/layout_core.png
   :width: 100%

   The drawn core, 224.6 x 109.2 um (layout/plot_core.py on the GDS of
   ``make layout``).
