Design review findings
======================

The plan was reviewed before design by reading and hand calculation, and a
second reading added R13 and R14. The design as changed since (doc/architecture.rst,
section "Changes since the reviewed plan") was reviewed again the same way, which
added R15 to R22. The window drive, the bias floor and the drawn core
(doc/architecture.rst, sections "Window drive" and "Core layout") were reviewed
in a third reading of the changed plan against the specification, which added
R23 to R25, and R26 to R32 record the repairs made with them. The second-version
gate drive (doc/architecture.rst, sections "Gate drive" to "Hand figures") came with
the plan's own review of its rules, G1 to G5, and one fresh reading of the changed
plan against the specification, which added G6 and G7. The single-stage
control-voltage amplifier (doc/architecture.rst, section "Control-voltage
amplifier") had one fresh reading against the specification, which added A1 to
A6. M1 records a fault that the release_mismatch row found after those
readings, and the change that mends it had one fresh reading against the
specification, which added M2 to M5. M6 records a fault that the row
undershoot_slow_hot found at a crossing of the stated ranges, which stays open
with no change to the plan. The cases were then
run on the netlists, and the last column says what those runs showed. Every figure there is from the schematic, from the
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
     - VIN ramps of 10 us with EN low and EN tied to VIN, and of 100 us with EN
       tied to VIN, at tt, slow and fast (doc/verification.rst). With EN low
       READY never rose. With EN tied to VIN READY rose before VOUT was in band
       at slow and fast. The reset test is listed in signoff/pending.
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
     - EN low for 3 us during the wake-up and after READY, and a 150 ns EN
       pulse after READY, at tt, slow and fast: READY rose once, with VOUT at
       1.206 to 1.209 V and 2.26 to 4.29 us of margin (doc/verification.rst).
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
     - The replica and its boost are gone. The low-side window drive ramps
       VOUT and tapers off over the last 50 to 150 mV, so the ramp ends on the
       error level (R26).
     - ``wake_peak_v`` and ``wake_min_v`` printed by tran: 1.237 to 1.282 V and
       -0.012 to -0.042 V over the corners with 200 pF (schematic). With 20 pF
       the lowest point is -0.011 to -0.017 V on the extracted core (run t20 of
       ``make records-edges``), so wake_small_load is met.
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
     - The lvt output MUBS leaked 40 to 100 nA into VG at fast and, on one seed,
       482 nA. MUBD and MUBS are pfet_01v8, MUB and MUBR 2/1 um, MUPR and MUP1
       2 um long (R29).
     - 16 seeds of dc at fast, 85 C, 1.95 V, 0.1 mA on the changed core: mean
       1.2082 V, sigma 4.9 mV, all inside 1.176 to 1.224 V (schematic). On the
       drawn core seed 6 of the dc bench at tt and, without the sequencer, 3 of
       16 seeds at slow and 2 of 16 at fast do not regulate, because the DN
       stage's idle comes within its 2 times cancellation (open, listed as
       mismatch_runaway; the tran seeds with the sequencer as mismatch_records).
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
     - The VIN-ramp runs of R8.
   * - R23
     - Falling line step at slow, 5 mA: node L of the low-side drive rests at
       ground and charges only on the deficit, so the drive comes about 0.6 us
       late and the dip reaches 169 to 214 mV.
     - serious
     - Node L kept near 60 fF (MLL and MLS 0.25 um long), so the drive stands at
       its diode level within 0.1 us of VOUT leaving the window. No trickle or
       clamp, because a static current into VG moves VOUT by about 7 mV per
       0.1 uA under mismatch. The runs show two larger causes than the delay:
       VS3 follows VIN by about 0.1 V through the ramp, and I0 falls with VOUT,
       so the drive gives 2 to 4 uA instead of 12 I0.
     - line bench at tt, slow and fast. Open: the dip is 203 to 337 mV, listed
       in signoff/pending as line_step.
   * - R24
     - Wake-up at slow, 1.5 V: a drive sized from I0 on its floor leaves the
       ramp running at count 48, and READY nearly ahead of the band.
     - serious
     - Wrong in its premise. While VOUT is low the bias runs on its start-up
       injection (1.67 times its rest value at slow), not on its floor, and the
       low side sank 14 uA when START rose. VOUT was at 1.175 V at count 48.
     - tran at slow: in band 6.44 us after EN, READY 1.71 us later
       (schematic). The tail of the taper still crosses the release and leaves a
       20 mV bump. The wake-up and READY rows hold with 20 pF on the extracted
       core (wake_small_load met, run t20 of ``make records-edges``).
   * - R25
     - Fast, 85 C, 1.95 V, EN low: nothing turns off the bias floor and the
       trip loop in shutdown.
     - minor
     - The trip loop's ground switch stays on BIAS_EN, and the floor's
       comparison node and pfet mirror are held off while BIAS_EN is low.
     - ``shutdown_current`` row at fast: 1.57 uA (schematic core), floor
       current 0.57 nA with BIAS_EN low (bias_floor deck).
   * - R26
     - Large-signal recovery: outside the spike detector's window VG moves on
       bias-level currents into CM, so a 1 us line step at 5 mA left VOUT at
       1.30 V 6 us later at slow, and 0.85 V recovering at 0.03 V/us.
     - serious
     - Window drive: replicas MWL and MWH of MC1 drive VG with up to 12 I0 and
       8 I0 once VOUT is about 50 mV outside its target, and the bias keeps a
       floor of 2 IT under I0.
     - line bench (printed), edges deck, tran. Met for the load steps at
       every corner on the schematic. Open for the line step (line_step). The
       1 us load release at fast, 168.3 mV on the earlier drawn core, is
       99.2 mV on the extracted core (slow_edge met, run edges of ``make
       records-edges``).
   * - R27
     - Wake-up peak of 1.45 V at fast, a dip below ground with 20 pF, and a
       second bump at the release of HOLD.
     - serious
     - Start-up boost and its replica replaced by the low-side window drive.
     - ``wake_peak_v`` and ``wake_min_v`` (R15). With 20 pF the wake-up rows
       are met on the extracted core (wake_small_load, run t20 of ``make
       records-edges``).
   * - R28
     - A second enable: MB's gate pulled below ground through CB while
       disabled left the bias outputs near zero for about 1.5 us, so at slow
       READY could rise before VOUT was in band.
     - serious
     - MB's gate is held at VSS while BIAS_EN is low. IFIX reaches half its
       value 185 ns after a second enable at tt (1622 ns before).
     - bias_reenable deck and the enable runs of R11.
   * - R29
     - Mismatch at fast (R19): idle leakage of the UP stage into VG.
     - serious
     - See R19.
     - 16 dc seeds at fast (R19).
   * - R30
     - Crossings: the blocks had not been run at the crossings of the
       specification's ranges.
     - minor
     - Development configuration dev/manrail_dev.toml with ss against low
       passives, ff against high passives, sf and fs.
     - startup and vset_loop at six crossings, nothing mended. The core and the
       whole circuit at the crossings are listed as crossings.
   * - R31
     - Two ways to run a deck: a standalone runner beside ``signoff sim``.
     - minor
     - The runner is removed, every deck runs through ``signoff sim``, and the
       gm/ID script reads its corners from the limits file.
     - Every record in doc/verification.rst names its ``signoff sim`` command.
   * - R32
     - Overshoot on the drawn core: the 5 to 0.1 mA release at fast overshot
       157.95 mV on the extracted core against 139.8 mV on the schematic.
     - serious
     - The UP load group sits ahead of MGU in its row, so that the DGU and NUB
       tracks no longer run side by side. MUB at 3/1 um met the row but rang at
       tt on the drawn core and was dropped.
     - core_release and tran at fast: 154.4 mV on the whole circuit. Open,
       listed as manrail:spec:overshoot.
   * - G1
     - Every corner at 5 mA: a load-tracking bias through MC1 that MC3 does not
       carry shifts VOUT by 130 to 160 mV at 1% tracking.
     - serious
     - No current tracks the load. MC1 keeps a fixed sink matched to MC3's, and
       the load-dependent drive acts only through the gain stages, which are off
       at rest.
     - ``vout`` row (dc, every corner, 0.1 and 5 mA).
   * - G2
     - Fast corner: raising MC1's current does not shrink the error of its own
       sinks, about 10 mV each at 4 sigma.
     - serious
     - The error is summed per device in doc/architecture.rst ("Rest states"):
       drive devices 3.4 to 5.0 mV at 4 sigma (root sum of squares), MC1's sinks
       and MC3 15.9 mV at tt, 11.9 mV at 3 sigma, within the reported row's 24 mV.
     - ``vout_mismatch`` (tt, 16 seeds) and the 16-seed dc runs at slow and fast
       recorded in doc/verification.rst.
   * - G3
     - Fast, 1.95 V, 85 C, 0.1 mA: an off device on VG still leaks, 40 to 100 nA
       from the first version's lvt MUBS and 29 nA/um from pfet_01v8 at 0.15 um.
     - serious
     - Every device off at rest on VG or node A is nfet_01v8 or pfet_01v8 at
       L = 0.18 um or more (MDBS, MUBS, MLS, MHS, SPG), or has its gate beyond its
       source (SDN). Their leakage at fast sums to 1.9 nA, 0.06 mV (core_op).
     - ``vout`` row at fast and 0.1 mA, and the core_op development deck.
   * - G4
     - Slow, 1.5 V, -40 C, 20 pF, wake-up: VG falls from VIN to MP's threshold
       with VOUT floating, and CM couples -0.198 V onto VOUT.
     - serious
     - The output discharge is released by the core once MPR, a 1/25 copy of MP,
       sees about 25 uA, so the first gate swing lands in the discharge path.
       READY stays at count 80, which still leaves 3.9 us of margin at slow
       (extracted, CI).
     - ``wake_up`` and ``ready_order`` rows, and the 20 pF wake-up at three
       corners (check_tran_20p, recorded).
   * - G5
     - Typical, 5 mA: 36 uA of quiescent current plus 1% of the load is 86 uA
       against the 50 uA budget.
     - minor
     - No current tracks the load, so the ground current at 5 mA equals the one
       at 0.1 mA.
     - iq bench at 5 mA, recorded.
   * - G6
     - Release at 200 pF and at 20 pF: the UP stage holds VG past its light-load
       level, VOUT falls at 0.1 mA / CL, and the DN stage fires on that fall as
       VOUT passes its target, so VOUT swings back up. At 20 pF the fall is
       3.5 V/us and the stages ping-pong.
     - serious
     - RP, high while MP carries more than about 25 uA, stops the UP stage and
       the window's high side once MP is nearly off, so VG stays near its
       light-load level and the fall needs no DN pull. Holding the DN stage off
       through node A while VOUT is high made the dip worse (failure record).
     - tran (every corner), crossings printed. At 200 pF each step crosses at
       most once on the schematic and on the extracted core, except the release
       at slow on the extracted core (twice). VOUT still rises a second time by 70
       to 100 mV after the release (release_rebound), and at 20 pF the release
       on the extracted core overshoots up to 150.3 mV (fast) and crosses twice
       at each corner (crossings_20p, run t20); both open.
   * - G7
     - Fast, 5 to 0.1 mA: the plan's UP stage peaks near 80 uA, below the
       0.1 to 0.2 mA that a 2 pC gate charge needs within a 15 ns edge.
     - serious
     - The UP stage rises within the edge, because UPX follows VOUT without a
       common-gate barrier, and MP's current falls with the gate's first
       0.1 V. The overshoot row is met with margin; the peak stays as drawn.
     - ``overshoot`` row (tran, every corner, extracted core in CI).
   * - A1
     - Mismatch: the OTA's offset is not in the rest-state budget, and because only
       the X side reaches VS3, a ratio error between MLX and the driver, or between
       the tail and the core's sinks, reaches the input doubled. By hand 27 to
       31 mV at 4 sigma for the amplifier of 4/4 um diodes and a 9:1 driver.
     - serious
     - The tail runs at 3 I0 with a 3:1 driver, so MLX (12/4 um) and the tail's
       reference (4/8 um) are three and four times larger at the same driver
       gate. The mismatch error stays larger than with the Miller amplifier,
       because the sinks' own ratio errors now reach VS3 through the OTA's
       transconductance alone. The trade is recorded in the failure records
       (Offset of the single-stage amplifier).
     - mismatch bench, 16 seeds at tt (schematic, run mm_l9; vout_mismatch row of
       CI on the extracted core) and 32 seeds at slow and fast (mismatch records
       in doc/verification.rst).
   * - A2
     - The 73 mV per unit of ratio error assumes weak inversion; near an inversion
       coefficient of 1 and at 85 C it is 100 to 120 mV, and the systematic
       terms (the driver's VSD against its diode's, the tail against its
       reference) are not tabulated.
     - risk
     - The pair, the diodes and the tail keep the current densities of the
       Miller design. The driver's VDS term is the line term below.
     - dc bench at every corner and both VIN ends (vout row, extracted core in
       CI): 1.1966 to 1.2021 V with nominal devices in the CI run of commit
       65d94cc, -3.4 to +2.1 mV from VREF.
   * - A3
     - VS3 starts slowly from zero: the driver slews it at 9 I0 over 10 pF, the
       bias sits at its floor while VOUT is low, and VS3 could settle 3 to 8 us
       after BIAS_EN at ss, -40 C, 1.5 V.
     - risk
     - None needed: see the runs.
     - wake_up row (tran, slow, extracted core in CI) and the tran bench at the
       crossings (ss_rclow is ss, -40 C, 1.5 V), recorded in doc/verification.rst.
   * - A4
     - VS3 floats while BIAS_EN is low; at ff and 85 C the driver's leakage could
       charge it toward VIN, and a wake-up then starts from the wrong end.
     - risk
     - None needed: the tran bench starts from the operating point with EN low,
       which is the leakage balance after a long power-down.
     - wake_up and ready_order rows (tran at fast, extracted core in CI). VS3
       itself was read only at ss, -40 C, 1.5 V (0.19 V with EN low, run
       vs3wake); the same copy of the bench at fast stopped at signoff's time-out
       on a loaded machine (run vs3wake_fast) and was not rerun.
   * - A5
     - VS3 is a 22 kohm node from about 20 kHz to 0.7 MHz, VOUT couples into it
       through VSET and VSETW, and the amplifier's crossover sits near the core's.
     - remark
     - The loop bench already ties FB to VS3, so the two loops run together.
     - loop bench (phase_margin row, every corner, extracted core in CI) and the
       wake-up peak in tran.
   * - A6
     - Stability with the VSET load: X's pole at 1.5 to 4 MHz against a crossover
       near 0.7 MHz.
     - remark
     - None.
     - vset_stability row: 74 to 83 degrees on the schematic (run l9).
   * - M1
     - tt, 2 of 100 mismatch draws: the 0.5 V/us fall after the release starves
       MUXR, MDBK lets go, and the DN and UP stages cycle to 1.76 V.
     - serious
     - MUXR at 3 I0, MDBK three MUX copies.
     - release_mismatch row (100 draws, tt, CI).
   * - M2
     - The DN stage's trip slope (0.1 to 0.3 V/us by hand, UPX drooping) lies below
       the 0.43 to 0.57 V/us light-load fall at every corner, so the stage still
       fires after the release.
     - serious
     - Not mended. A floor on NDB of 4 I0 or more cost 30 to 75 mV of undershoot,
       and one switched by RP fired later with VOUT lower. The change bounds the
       firings instead.
     - Runs relx_fix (one, two and one firings at tt, slow and fast), the
       release_mismatch row at tt and run rel100_sf at slow and fast
       (mismatch_records).
   * - M3
     - At slow, 3 I0 is 2.6 uA against 2.1 to 2.3 uA through CUX at 0.11 mA, so MUXR
       nearly starves and MDBK keeps about a tenth of its current.
     - serious
     - None yet. Six I0 would take the ground current over 40 uA.
     - Runs relx_fix at slow (two firings, second rise 98.4 mV) and rel100_sf
       (two of 100 slow draws in a limit cycle at 1.40 to 1.48 V), and
       mismatch_records, which stays pending.
   * - M4
     - With 20 pF the fall after the release is about 2.6 V/us and CUX draws about
       10 uA, well past 3 I0 at every corner.
     - risk
     - None. The load steps of the specification use 200 pF.
     - crossings_20p in the pending list (check_tran_20p, run t20: back within
       12 mV after 1.96, 0.91 and 1.32 us, overshoot 150.3 mV at fast).
   * - M5
     - The lower UPX impedance bleeds the UP stage's drive on a release, about 15%
       less current near its peak at tt by hand.
     - remark
     - None needed unless the overshoot row moves.
     - overshoot row at every corner (CI); relx_fix gives 2 to 6 mV more overshoot.
   * - M6
     - Slow, 85 C, 1.95 V: MDB's 1 um gates lag MGD, so the step dips
       151.5 mV.
     - risk
     - None kept; thirteen attempts are in the failure record.
     - undershoot_slow_hot row (CI), pending.
