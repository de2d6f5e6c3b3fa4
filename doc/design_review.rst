Design review findings
======================

The plan was reviewed before design by reading and hand calculation, and a
second reading added R13 and R14. The design as changed since (doc/architecture.rst,
section "Changes since the reviewed plan") was reviewed again the same way, which
added R15 to R22. The cases were then run on the netlists, and the last column
says what those runs showed. Every figure there is from the schematic, from the
runs recorded in doc/verification.rst or from the sign-off rows of the CI run
named in the README. Each row names the case that breaks the plan,
how serious it is, what was changed, and the bench or run that now covers it.
Where a covering run has not been made yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow corner, 1.5 V, EN rising: the spike detector reads the wake-up ramp
       as an overshoot and holds VOUT near 0 V for about 200 us.
     - serious
     - Switches across RUP and RDN hold the detector gates at their references
       while HOLD is high (power-down and the start phase), and a start-up boost
       of about 20 uA pulls VG down while START is high.
     - ``wake_up`` row (tran, slow) and ``ready_order`` (tran, every corner).
   * - R2
     - Fast corner, 0.1 mA, 200 pF: the spike paths add to GM, so the phase
       budget without them reads 15 to 45 degrees too high.
     - serious
     - The phase budget is taken from the loop bench at every corner, MC1 has
       its own fixed sink, and CM is sized on that bench.
     - ``phase_margin`` row (loop, every corner, 0.1 and 5 mA, 20, 60 and 200 pF).
   * - R3
     - Fast corner, 5 to 0.1 mA: an UP path at half the DN current cannot pull
       VG up fast enough for 150 mV of overshoot.
     - serious
     - The UP path idles at the DN path's current or more.
     - ``overshoot`` row (tran, every corner).
   * - R4
     - The undershoot budget assumed an ideal coupling ratio, a 100 ns current
       edge and a smaller CG plus CM than stability allows.
     - serious
     - One CG and CM for every budget, a load leg sized for 4.9 mA at slow, and
       the tran bench prints the step current and its 10 to 90% rise time.
     - ``undershoot`` row (tran, every corner), ``step_rise_ns`` printed beside it.
   * - R5
     - Fast corner, 85 C, 1.95 V, EN low: a minimum-length pass device leaks
       several uA.
     - serious
     - MP's length comes from the leakage sweep of ``make gmid``: 41 nA/um at
       0.15 um and 0.14 nA/um at 0.18 um, so MP is 800/0.18 um.
     - ``shutdown_current`` row (shutdown, fast).
   * - R6
     - Slow corner: a start-up that hands over on a VOUT threshold below
       VSG(MB) leaves I0 at zero and VOUT stalled near 0.8 V.
     - serious
     - The start-up branch turns off only once a copy of I0 passes a fraction
       of its reference, MB is an lvt device so RB keeps 0.43 V at slow.
     - ``bias_startup`` row (startup, every corner, VOUT swept 0 to 1.2 V in 20 us).
   * - R7
     - 1.5 V, slow: a pfet_01v8 load puts the amplifier's nmos pair in triode.
     - serious
     - pfet_01v8_lvt load and driver. The dc bench prints the pair's VDS margin.
     - ``vout`` row (dc, 1.5 and 1.95 V) and ``pair_vds_margin_v`` printed by dc.
   * - R8
     - VIN ramped with EN already high: the counter powers up at a random count
       and READY can rise with VOUT at 0 V.
     - serious
     - EN low while VIN ramps is an operating condition of the datasheet.
     - Not covered yet: the reset test and the VIN-ramp run are listed in
       signoff/pending.
   * - R9
     - The overshoot recovery was computed 1,000 times too slow, so a planned
       output sink was not needed.
     - minor
     - No sink. The tran bench reports the dip after the overshoot.
     - ``recovery_stretch`` row and ``dip_mv`` printed by tran.
   * - R10
     - An .ac bench can solve its own operating point in the zero-current state.
     - minor
     - Both loop benches take node voltages from the end of a wake-up transient
       as .nodeset, check VOUT within 2% and I0 within 50% of 1 uA, and print no
       margin when the gain never crosses 0 dB.
     - loop and vset_loop benches.
   * - R11
     - EN falling with VOUT at 1.2 V: the discharge drives MDN1's gate down and
       the DN path fires with the bias off.
     - minor
     - HOLD is preset high by EN low, so the bypass switches close at once.
     - Not covered yet: the EN fall-and-rise run is listed in signoff/pending.
   * - R12
     - One figure used two values of CG and CM.
     - minor
     - One CM (about 12 pF MIM plus MP's Cgd) in every budget.
     - Loop and tran runs on the same netlist.
   * - R13
     - The loop bench breaks at VSNS. With CM on VSNS it also opens the Miller
       loop and reads about 90 degrees for a loop that rings.
     - serious
     - CM runs from VG to VOUT (MP's drain). Only MC1, CUP and CDN sit on VSNS.
     - ``phase_margin`` row (loop). With CM on VSNS in an altered copy the
       break at tt, 5 mA and 20 pF crossed 0 dB at 308 MHz and read 99 degrees,
       a loop that does not exist. With CM on VOUT it crosses at 0.2 MHz and
       reads 113 degrees, and the 0.1 mA step response at that point is
       monotonic.
   * - R14
     - A boost ended by a fixed count can outlast the ramp at the fast corner,
       and IBIAS1 cannot stop 10 uA, so VOUT runs towards VIN.
     - serious
     - A replica of MC1 at VOUT switches the boost off once its current passes
       half of I0. The count still releases the detector hold.
     - ``wake_peak_v`` printed by tran at every corner. With the replica's kill
       held off in an altered copy, VOUT rose to 1.95 V at fast and 1.50 V at
       slow and was still there when READY rose.
   * - R15
     - First wake-up at slow: the amplifier slews VS3 at about 0.5 V/us on the
       start-up current, so VSET is not settled when the boost starts and the
       replica can end the boost early or late.
     - serious
     - None yet. The runs show no failed row (wake-up 4.7 us at slow, READY
       1.8 to 3.5 us after the band), but the replica's node BG re-asserts up
       to four times at slow and once for 44 ns at fast with 5 mA, and VOUT
       peaks at 1.45 V at fast with 0.1 mA.
     - ``wake_peak_v`` printed by tran. Open, listed in signoff/pending as
       wake_peak.
   * - R16
     - Wake-up at fast with 5 mA: the UP gain stage fires on the rising VOUT
       and fights the boost.
     - serious
     - Both gain stages are held off while HOLD is high, which the changed plan
       did not say.
     - Run at fast with 5 mA from time zero: MUBS stayed at its idle leakage
       (0.08 uA), peak VOUT 1.31 V, in band 4.3 us after EN.
   * - R17
     - 5 to 0.1 mA at fast with 20 pF: the fall after an overshoot fires the DN
       stage, and the two stages drive each other.
     - serious
     - Smaller stage outputs (18 and 8 times), faster load diodes, a clamp across
       the DN load and 40 mV of I times R in it.
     - Before the fix, 16 cycles over 1.6 us with VOUT up to 2.0 V at fast. After
       it, one firing of each stage, overshoot 183 mV at fast and 163 mV at tt.
       No row binds 20 pF load steps, so this is a record, not a gate.
   * - R18
     - Slow process, VIN 1.95 V: the bias start-up's trip reference grows with
       VIN, lies above the final I0, and the start-up never turns off.
     - serious
     - The trip current now comes from a self-biased loop whose resistor copies
       RB, with a trim at slow. It trips at 0.54 to 0.89 of the final I0.
     - ``bias_startup`` row at tt, slow and fast, and 13 VIN and temperature
       crossings of the startup bench (doc/verification.rst).
   * - R19
     - VG has little DC pull-up, so the gain stages' idle outputs under mismatch
       or leakage pull VOUT off.
     - serious
     - None yet.
     - 16 mismatch seeds at fast, 85 C, 1.95 V, 0.1 mA: mean 1.184 V, sigma
       10.5 mV, four below 1.176 V, all at most 7 mV above nominal. The cause is
       not found. Open, listed in signoff/pending as mismatch_fast. The
       ``vout_mismatch`` row reports typical only.
   * - R20
     - VG floats between the end of the boost and the release of the hold.
     - minor
     - Wrong as stated: the UP and DN mirrors are shut only while the boost node
       BG is high, not for the whole hold, so MUP3 pulls VG up once the boost
       ends.
     - Covered by the wake-up runs above.
   * - R21
     - A break at VSNS takes the coupling capacitors off VOUT and overstates the
       margin at 20 pF.
     - minor
     - Wrong for this bench: Tian's double injection at a single node accounts
       for the loading on both sides of the break.
     - ``phase_margin`` row at 20 pF.
   * - R22
     - EN high while VIN ramps lets READY power up high.
     - minor
     - Same as R8, an operating condition of the datasheet.
     - Not covered yet, listed in signoff/pending as vin_ramp.
