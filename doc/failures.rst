Design failures
===============

Each entry is a failure met while building the design, its cause and the fix.
Figures are from block development benches (benches/dev) unless a row name says
otherwise.

Core
----

MC1 and MC3 out of headroom
   As pfet_01v8 with the body at VIN, MC3 needed about 1.15 V of VSG at 1 uA, so
   VSET fell to 0.05 V at tt (0.13 V with a 40 um stand-in at slow) and the sink
   under it went into triode. The cause was body effect and the high threshold of
   pfet_01v8. MC1, MC3 and the replica are now pfet_01v8_lvt in n-wells tied to
   their sources, which puts VSET at 0.76 V at tt and 0.55 V at slow.

Hold switches open at slow
   Minimum nfet and pfet_01v8 hold switches, with their channels at 0.66 and
   0.85 V, did not conduct at ss, -40 C and 1.5 V. CUP then lifted the UP gate by
   82 mV during the ramp, MUP3 sourced 13.7 uA against a 14 uA boost and the
   wake-up stalled near 0.8 V. The UP reference now sits near 0.5 V, the nfet
   switch is 2 um wide and the DN switch is lvt.

UP and DN currents unequal at slow
   MC1 carries I0 + I(MDN3) - I(MUP3). At slow MUP3 (VSD near 0.9 V) delivered
   clearly more than MDN3 (VDS about 0.19 V), so MC1 was starved and VOUT settled
   at 1.11 V. The matched sinks at node A, under VSET and in the IFIX reference
   now all see node A's VDS through cascodes biased from IC2, which cut the static
   offset from -14 to -27 mV down to -4 to +4 mV at tt.

Boost starved by the detector
   The first boost was mirrored from the IDN diode. While VOUT ramps, CDN draws
   about 0.4 uA out of that node, so the boost fell to about 5 uA at slow, and
   CUP pushed the same displacement current into the IUP diode, so the UP path ran
   at twice its idle current against the boost. VOUT reached only 0.72 V when
   START ended. The boost is now a 12 times copy of IFIX, and the UP and DN
   mirrors are shut while it runs.

Detector gates held to the rails
   Tying the detector gates to VSS and VIN during HOLD loaded the reference diodes
   through RUP and RDN, which drew more than the 1 uA reference, and no corner
   woke up. The change was reverted, and the gates are held to their reference
   diodes.

Late replica hand-off
   During the ramp VOUT drags VSET through the gate capacitance of MC1 and the
   replica. Once the ramp rate times that capacitance exceeds I0 (about 0.2 V/us
   with 80 um devices) the replica sees an almost constant VSG and fires only after
   the ramp, and with a 20 times boost VOUT peaked at 1.79 V. MC1, MC3 and the
   replica are now 20 um wide and the boost is 12 times IFIX, which brings the peak
   to 1.26 to 1.33 V.

Slow settling tail
   With RUP and RDN at 800 kohm VOUT crept by about 10 mV over 20 us after the
   wake-up and after each step, because the coupled gates relax with RC times
   (1 + gm of the spike paths over gm of MC1). The resistors are now about
   85 kohm, since the gain stages carry the large-signal boost.

Undershoot set by the gate swing
   In the first cut VG followed VOUT almost 1:1 through CM, so VOUT had to drop by
   about the 0.29 V gate swing MP needs between 0.1 and 5 mA. Moving 4 pC into the
   gate within the 15 to 40 ns current edge needs 100 to 200 uA, while the paper's
   spike paths idled at 2 uA and left weak inversion before they delivered it. CM
   between 6 and 20 pF, MP from 800 to 1,600 um, CUP and CDN four times larger,
   MDN1 and MC2 four times wider and a mirror gain of 8 each moved the undershoot
   by less than 30 mV from about 250 mV (tt). An ideal 50 uA pulse into VG for
   40 ns gave 140 mV. The fix is the pair of class-B gain stages that act on VG
   directly, which brought the development bench to 117 mV at tt, 136 mV at slow
   and 100 mV at fast.

Gain-stage idle leakage
   The class-B outputs with a fixed idle sink leaked at fast, where an lvt device
   at L = 0.35 um conducts 0.03 uA/um at VGS = 0 and VOUT settled at 1.0 to 1.3 V.
   A static replica of each stage now sinks twice its idle output, and the pfet
   output mirror is 0.75 um long. MUBS still leaks about 0.12 uA into VG at fast,
   worth about -6 mV on VOUT.

UP and DN limit cycle
   With 2 pF on the UP stage and a 16 times output, the 5 to 0.1 mA step drove VG
   to VIN. VOUT then fell at 0.5 V/us through the 0.1 mA load, the DN stage fired
   on that slope, and the two stages kept triggering each other in a 500 to 750 mV
   oscillation at tt and fast. The UP stage now has 1 pF (a high-pass near 36 ns),
   so that slope stays inside its dead zone.

Gain stages ringing after load steps
   Each class-B stage kept pulling VG for 5 to 15 ns after VOUT had turned, until
   its sense node recovered through CDG (CUG) and a 16 um load diode with 160 kohm
   in its source. The 24 and 16 times outputs moved VG past the level MP needed, MP
   overdrove the load, and the rebound fired the other stage. VOUT rang 140 mV
   above its light-load level at tt and 231 mV at fast, and at 20 pF the stages
   drove each other for 1.6 us with VOUT up to 2.0 V at fast. The outputs are now
   18 and 8 times, the load diodes 2 and 8 um, and a pfet_01v8 diode across the DN
   load caps its swing, so the DN drive no longer grows with VIN and corner.

DN stage fired by the light-load fall
   After the 5 to 0.1 mA step MP is cut off and VOUT falls at 0.5 V/us, so CDG
   passes about 1 uA. With 80 mV of I times R in the DN load that fired the stage
   near 1.2 V, which pushed VOUT 30 to 60 mV back up and left a 2 to 3 us tail.
   Halving the source resistor (40 mV) and limiting how far the UP stage lifts VG
   removed the second hump at 200 pF.

Series clamp without headroom
   A pfet in series with MDBS, biased from an MP replica to stop VG at the
   heavy-load level, cannot conduct with VG near 0.35 V at slow, and its nfet
   counterpart on the UP side would need a gate above VIN. Both were dropped.

Trigger offset removed the restoring force
   Holding the DN stage off until the spike current passed an IDN copy stopped the
   false firing, but the DN stage is the only fast pull on VG after an overshoot,
   since the main loop moves VG at tens of mV/us. VOUT then fell 60 to 115 mV below
   its final level. The offset was dropped.

Bias generator
--------------

Start-up clamped by the well diode
   With the wells of MB and its copies at VOUT, the copies' drains forward-biased
   into the well while VOUT was 0 V and clamped the mirror node near 0.4 V, so the
   injected current never built a mirror voltage. The wells now sit at VIN. The
   cost is body effect: VSG of MB at slow is 0.77 V and I0 moves about 10% over
   the VIN range.

Injection switch without drive at slow
   The start-up injection first passed a series nfet gated by the detector node,
   whose source sat near 0.65 V. At 1.5 V and slow the detector node sagged to
   1.4 V before the hand-over and throttled the injection, and the outputs dipped to
   0.60 of their final value. The injection now feeds the nfet reference directly,
   and the reference branch is cut at its ground end.

Mirror gate too slow
   Five 8/4 um lvt copies on the pfet reference node with a 0.5 uA injection left
   IFIX at 0.3 uA 1 us after BIAS_EN at slow. The copies are now 4/4 um and the
   injection 1:1, and the outputs settle within about 0.7 us.

Start-up held on at slow and 1.95 V
   The hand-over threshold was a copy of the start-up reference from VIN, which
   grows by up to 1.6 times over the VIN range while I0 falls 10 to 16%. At the
   slow process and 1.95 V it lay above the final I0, so the start-up never turned
   off, the outputs ran at 2.45 uA instead of 0.59 uA and the block drew 7.8 uA.
   The trip current now comes from a self-biased loop with a copy of RB, plus a
   trim at slow, and trips at 0.54 to 0.89 of the final I0.

Trip loop running while disabled
   The first trip loop was cut only by the detector node, which is preset high
   while disabled, so its running state was a valid operating point and the
   disabled bias drew 0.4 to 0.65 uA. A switch on BIAS_EN now cuts it.

Trip loop collapsed by the slow trim
   With a 1 um trim device the trim took more than the loop's feed at slow, the
   loop died and the start-up handed over at once (lowest ratio 0.17 to 0.23). The
   trim device is now 8 um wide.

Enable edge pulling the detector down
   With the detector-gated switches above the BIAS_EN switches, their drains sat
   near 1 V while disabled and fell at enable, which coupled the detector node from
   1.5 to 0.96 V at slow. The detector-gated switches now sit at the ground end.

Dead time after a second enable (open)
   While BIAS_EN is low, MB's gate floats, and VOUT discharging pulls it to about
   -0.6 V through CB. After a second enable MB1 then drains the injection into VOUT
   until RB times CB (about 2 us) recovers it, so the outputs stay near zero for
   about 1.5 us. Tying the gate to VOUT while disabled removes this, but it also
   moved the first wake-up at tt from 6.33 to 7.84 us and the READY margin from
   1.82 to 0.31 us, so it is not in the netlist. It is listed in signoff/pending.

Control-voltage amplifier
-------------------------

Phase margin at fast
   The first cut had 1 pF of compensation and a series resistor of 1/gm of the
   driver, and gave 37 degrees at fast. The driver carries only MC3's 1 uA, so its
   gm is about 9 uS at 85 C and the output pole sits at a few MHz, while unity gain
   was at 1.5 MHz. 2 pF and about 100 kohm now put a left-half-plane zero near
   1.5 MHz, for 68.8 degrees at fast.

Sequencer
---------

Counter miscounts in simulation
   With sky130_fd_sc_hd__dlclkp_1 driving the 14 registers, the counter of the
   transistor-level sequencer skipped counts, so READY rose after 1.85 us instead
   of 8.15 us. The gated clock's edge was slow, and the kit flops, which carry no
   layout parasitics, raced through. The clock gate is now dlclkp_4. Even then
   the count depended on the simulator's time step with the default truncation
   error tolerance (READY at 6.65, 8.25 or 0.45 us for three step settings). A run
   with a 0.05 ns maximum step counted correctly, and so does gear integration with
   trtol=1, which every bench with the sequencer now sets.

Benches
-------

Operating point check that never ran
   The first vset loop bench compared VS3 with a parameter expression inside
   .control, which ngspice does not expand there, so the check failed with an
   error and the bench went on to report. The check now compares against the VREF
   source node.

Operating point in the all-off state
   With PWL-only sources the .op after reset took their values at t = 0, where
   everything is off. Every source of a loop bench now has a DC value equal to its
   settled value.

Static load below 0.1 mA
   The static res_generic_po of the whole-circuit benches (1/250 um) drew 94 uA at
   tt, 84 uA at slow and 104 uA at fast, so the ground current was taken below its
   specified 0.1 mA load. The leg is now 1/235 um (100 uA at tt, 90 uA at slow,
   111 uA at fast), and the iq measurement fails unless the load is within 5% of
   100 uA.
