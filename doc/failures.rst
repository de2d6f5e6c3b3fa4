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

UP stage idle leakage under mismatch
   At fast, 85 C and 1.95 V the lvt output MUBS leaked 70 nA into VG at nominal
   and 40 to 100 nA on most mismatch seeds. Every nanoamp into VG is taken out of
   MC1 through MC2, and MC1's gm is only about 15 uS near 1 uA, so this alone
   held VOUT about 6 mV low. On one seed of 16 the stage's own idle current grew
   past the twice-idle replica source MUBE, NUB fell to the diode level, MUBS
   copied 482 nA into VG and VOUT settled at 1.157 V. The other terms that move
   MC1's current were of either sign: the UP and DN idle paths differed by -94 to
   +163 nA (MUPR and MUP1 were 0.5 um long and in weak inversion), MFIX1 against
   MFIX3 by -83 to +70 nA, and the amplifier offset was -8 to +6 mV. MUBD and
   MUBS are now pfet_01v8, which leaks about a hundred times less at VSG = 0, MUB
   and MUBR are 2/1 um instead of 1/0.5 um, and MUPR and MUP1 are 2 um long.

Stronger idle cancellation cost overshoot
   MUBE at four times the UP replica's current also kept NUB at VIN, but the 5 to
   0.1 mA step at fast then overshot by 175 mV, because MUB must outrun the larger
   source before NUB falls. Back at twice, the pfet_01v8 output at 12 um gave
   152 mV (run abE_tran_fast), at 16 um 146 mV (abG_tran_fast), and with MUB and
   MUBR at 2/1 um as well 140 mV (abH_tran_fast).

Stronger idle cancellation slowed the DN stage
   Raising MDBE to four times the DN replica's current, together with the UP
   side, cost 16 mV of undershoot at tt (137 against 154 mV), because MDB must
   first outrun the larger sink before MDBS turns on. MDBE is back at twice. The
   margin this leaves under mismatch turned out too small (DN stage idle under
   mismatch, below).

Larger IFIX sinks cost undershoot
   MFIXR, MFIX1 and MFIX3 at 8/4 um instead of 4/2 um would halve the sink
   mismatch, but the slow corner's undershoot rose from 142 to 152 mV. They are
   back at 4/2 um.

Window replicas dragging their reference
   With MWL and MWH on VSET beside MC1, the three 20/4 um gates (about 1.5 pF,
   mostly to their wells at VSNS) carried VSET from 0.50 to 0.84 V through the
   1 us line step at slow, because MC3's sink pulls VSET back at only I0/C, about
   0.4 V/us. The replicas then saw almost no error. 8 pF from VSET to VSS and then
   to VS3 held VSET, but the wake-up then waited for VSET to slew down on I0 and
   peaked at 1.68 V (tt). The replicas now have their own VSETW from a double MC3
   at 2 I0.

Mirror ratio lost to narrow fingers
   MLL (0.5 um wide) against MLS (6 um fingers) gave about 4 instead of 24, so the
   low side delivered 1 to 2 uA instead of 12 I0. Both are now built of 1 um
   fingers.

High-side limit cycle
   The first high side (16 times the excess, uncapped) grew exponentially with
   the overshoot, lifted VG to VIN after the 5 to 0.1 mA step at fast, and the DN
   stage then fired on the 0.5 V/us fall that followed. VOUT cycled between 1.22
   and 1.33 V for 3 us. MHL now caps the high side at 8 I0 into VG.

Line step beyond the window drive (mended)
   With the window drive in (commit d045576), the 1 us VIN step at 5 mA still
   rises 185 to 279 mV and dips 203 to 337 mV (line bench, schematic), and at slow
   VOUT is not back within 2% 6 us after the falling step. Two causes dominate.
   VS3 follows VIN by about 0.1 V through the ramp, so the replicas see only part
   of the error, and I0 falls with VOUT, so the low side gives 2 to 4 uA instead
   of 12 I0. The next attempts are a faster control-voltage amplifier (or a
   filter on VSET against VIN) and a low-side drive sized from the trip current.
   This was the first recorded attempt, listed in signoff/pending as line_step.
   The second attempt, the faster control-voltage amplifier, is the OTA of
   "Supply ramp through the Miller capacitor" under Control-voltage amplifier.

Gate drive, second version
--------------------------

These were met while sizing the second-version gate drive on the schematic, with
the core alone (development deck core_steps, and copies of it with the gate-drive
nodes saved) and the regulator without the sequencer (a copy of the
mismatch_analog deck with the gate-drive nodes saved, at three corners). The
copies were kept outside the project. Undershoot and
overshoot are quoted at tt, slow and fast where all three were run.

Comparison node starting from its rail
   The first cut kept the paper's coupled gates and hung a comparator on each: a
   second device on DNG and UPG against three times its idle current, and the
   excess copied 16 times into VG. The comparison node had to charge from its rail
   to the output's threshold with a small excess, so the DN drive reached VG when
   VOUT was already 150 mV down: 231 mV of undershoot and 176 mV of overshoot at
   tt. The DN stage went back to a common-gate sense whose current follows the
   slope from the first nanosecond, and the UP stage got its own fast gate (UPX).

Hidden hair trigger from drain voltage
   With a comparison ratio of 1.5 the DN stage gave 107 to 138 mV of undershoot,
   but reading the rest currents showed MDB at 1.31 times its share of MLD's
   current at tt (1.33 at fast), because its drain sits near VSS and MLD's at its
   own gate, and lvt at L = 1 um has 0.27/V of gds/ID. The effective margin was
   1.1, no better than the first version's. Every comparison ratio now includes the
   drain-voltage difference, and the DN stage compares against three copies of MUX
   (2.8 at tt, 1.8 needed for 4 sigma).

Cascoded DN mirror too slow
   Cascoding MLD and MDB so that both see the same VSD removed the drain-voltage
   term, but the two extra nodes cost 35 to 60 mV: 158 to 174 mV at tt and 173 to
   199 mV at fast. The cascodes were dropped and the ratio carries the term.

Cross-coupling the common-gate stages
   Taking each stage's comparison current from the other common-gate stage's load
   diode rang: the UP diode node falls slowly at low current, and with 8 pF of CM
   the release overshot 308 mV at tt with 18 crossings. The cross-coupling now
   uses the RC-coupled gates (UPX for the DN stage, DNG for the UP stage), which
   follow VOUT at once.

Voltage-mode DN stage too weak
   A DN stage driven from a coupled gate, like the UP stage, gave 150 to 195 mV of
   undershoot with an lvt pfet (gm/ID near 15, strong drain-voltage effect) and
   160 to 186 mV with pfet_01v8, whose wide drain loaded the comparison node. The DN
   stage stays a common-gate current sense.

MC1 at 40 um dragging VSET
   Doubling MC1 to 40/4 um doubled its gate charge, and in the whole regulator VSET
   followed VOUT by 60 to 90 mV after each step and recovered with the amplifier's
   slow loop, which rang the release for 1.5 us. MC1 stays 20/4 um and runs at
   2.5 I0 instead.

Release swinging back up
   After the release the UP stage held VG 0.3 V past its light-load level, VOUT
   fell through its target at 0.5 V/us, the DN stage fired on that fall, and VOUT
   went up again: 1.29 V at tt and 1.30 V twice at slow, two to four crossings.
   Holding the DN stage off through node A while VOUT was high deepened the dip to
   38 and 43 mV. A VG ceiling from a replica of MP changed nothing at slow and
   leaked at fast. A 3 to 6 pF capacitor on VSET changed nothing. The fix was to
   stop the UP stage and the high side once MP carries less than about 25 uA
   (RP). RP's first version (MPR 1/100 against 0.25 I0) fell too slowly at slow to
   catch the UP burst; at 1/25 against I0 the release crosses at most once at all
   three corners on the schematic, with dips of 0 to 10 mV.

Release rising a second time (open)
   The crossing count hides what remains after the release: VOUT falls back to
   its level and rises again by 70 to 100 mV, once at tt and fast and four times at
   slow on the extracted core (CI run of commit 98162ed), and once at tt and slow
   on the schematic. The UP stage's burst (86 uA for about 40 ns at tt) lifts VG
   about 185 mV past its light-load level before RP falls, so MP stays off until
   VOUT is back, and the DN stage then pulls VG about 75 mV below its level. On
   the extracted core the slow release also dips 17.8 mV below its level, so it
   crosses twice. A separate short coupling (0.3 to 0.5 pF through 10 to 30 kohm) for
   the DN stage's comparison copy left the second rise at 71 mV at tt and did not
   help at slow. The release stays listed as release_rebound.

Release at 20 pF still rings (open)
   With 20 pF the load-limited fall after the release is ten times faster, the DN
   stage fires on it, and the release rings (check_tran_20p, run t20, schematic):
   it overshoots 162, 185 and 138 mV at tt, slow and fast, dips 43, 92 and 28 mV
   below its level, crosses it by more than 12 mV 6, 10 and 2 times, and is back
   within 12 mV after 2.0, 3.1 and 1.0 us. The extracted core of commit dc661b7
   rang harder (overshoot 440.7, 332.0 and 143.3 mV, 12, 8 and 2 crossings, run
   t20). With MUXR at 3 I0 and MDBK at three MUX copies (Release under mismatch
   at tt) the extracted core no longer rings: it overshoots 137.5, 122.1 and
   150.3 mV, crosses its level by more than 12 mV twice, and is back within
   12 mV after 1.96, 0.91 and 1.32 us (run t20 of make records-edges, netlist
   of commit 4f26179). The
   overshoot at fast is 0.3 mV over the 150 mV that the overshoot row sets for
   200 pF. The load steps of the specification use 200 pF, so this is recorded
   and listed as crossings_20p.

Release under mismatch at slow (open)
   In the whole circuit under mismatch (8 seeds at slow and fast, run mm_tran8,
   extracted core, netlist of commit dc661b7) two slow seeds lose regulation after
   the 5 to 0.1 mA release. VOUT falls back to 1.16 and 1.18 V, MP then conducts in
   bursts of up to 2.1 mA, and VOUT passes 1.4 V within 2.5 us and stays between
   1.39 and 1.47 V in a limit cycle of 210 to 240 ns until the run ends 8 us after
   the release. The same target on the Miller amplifier's netlist (commit 1f4b526,
   stopped early) showed it on three slow seeds, which points to the gate drive
   rather than the amplifier. The dc bench under mismatch never steps the load, which
   is why its 16 seeds at slow regulated. Listed as mismatch_records. With MUXR at
   3 I0 (Release under mismatch at tt) the release bench at slow still loses two
   draws of 100 (run rel100_sf). Draws 17 and 84 settle into a limit cycle between
   1.40 and 1.47 V and between 1.42 and 1.48 V, about 0.2 us a period, and draws 45
   and 86 fall back from 1.33 and 1.35 V only 5 to 7 us after the release. At slow
   3 I0 is 2.6 uA against CUX's 2.1 to 2.3 uA, so the diode still nearly starves
   there (review finding M3). The 8 whole-circuit seeds of mm_tran8 were not run
   again.

Release at slow and 1.95 V runs away (mended)
   At the crossing of the slow corner with VIN at 1.95 V (tran, run x_slow_1v95,
   extracted core, netlist of commit dc661b7) the 0.1 to 5 mA step was normal
   (120.6 mV), but after the release VOUT climbed in a sawtooth of about 0.23 us and
   120 to 140 mV from 1.35 V at 24.4 us to 1.89 V at 31 us, and stayed between
   1.83 and 1.89 V until the run ended, drawing 0.4 to 0.7 mA from VIN at 0.1 mA.
   The netlist with the Miller amplifier did the same (701.6 mV of overshoot, run
   pre_1f4b526). The gain-stage nodes were not probed there. It looked like the
   slow-seed failure above, the UP and DN stages driving each other after the
   release, and the fix of that exchange mends it: with MUXR at 3 I0 and MDBK at
   three MUX copies (Release under mismatch at tt) VOUT regulates after the
   release at this crossing (run x_slow_1v95 of make records-edges, netlist of
   commit 4f26179). The sawtooth is still there but decays: VOUT peaks 121, 122,
   114 and 97 mV over its level about 0.3 us apart, then sinks at about
   13 mV/us and is back within 12 mV 3.8 us after the release, and settles
   2.2 mV off its level. The slow recovery is listed with the crossings.

Release under mismatch at tt
   Draws 12 and 69 of 100 at tt (release bench, extracted core, netlist of commit
   b03fcab, run rel100_b03fcab) lost regulation after the 5 to 0.1 mA release.
   VOUT climbed in a sawtooth of about 0.2 us to 1.70 and 1.61 V within 6 us and
   touched 1.76 V by 8 us, with 0.31 to 0.35 mA from VIN at a 0.1 mA load. The
   gate-drive nodes (probe=1) showed the cause. With MP off, the 0.1 mA load
   discharges 200 pF at about 0.6 V/us, and CUX passes about 2 uA from UPX. MUXR
   had only I0 (0.86 to 1.96 uA over the corners), so the diode starved. On the
   nominal schematic at tt (run attempts/sch_base) UPX sagged about 40 mV and SGD
   fell about 35 mV during the fall, which by hand, in weak inversion, takes about
   two thirds of MDBK's current and nearly triples MGD's. On the extracted core NDB
   reached 0.75 V and MDBS pulled VG 0.1 to 0.15 V below its light-load level (draw
   12, run attempts/ext_base_probe12, and the nominal core, run relx_b03fcab), MP's burst lifted VOUT by about 100 mV, the UP stage and
   the high side cut MP off again, and the next fall fired the DN stage once
   more. The nominal extracted core did this two, five and one times at tt, slow
   and fast before it settled, which is the second rise of release_rebound, and
   the failing draws never stopped.

   Four attempts, each on the release bench at tt, slow and fast and on its first
   12 draws at tt, on the schematic unless marked (runs under build/rec/attempts).
   A fixed IFIX sink of 4, 8 or 12 I0 on NDB (sch_f4, sch_f8, sch_f12) cost 30, 53
   and 75 mV of undershoot at tt (135, 158 and 181 mV against 105.6 mV),
   because the stage fires early in the load step's current edge. The same sink
   switched in by an inverter on RP, only while MP is nearly off (sch_h4, sch_h8),
   left the
   undershoot alone, but the DN stage then fired as soon as RP rose, with VOUT
   already 20 to 60 mV below its level, and VOUT rose again to 1.28 V. MDBK at
   three copies of MUX (extracted, ext_k3) held draw 12 but left two and three
   firings at tt and slow. MUXR at 3 I0 alone cost 3 to 6 mV of overshoot on the
   schematic (sch_u3) and also held draw 12 on the extracted core (ext_u3), but
   draw 1 still fired twice. Both together are
   the fix. MUXI and MUXR are three times wider, so the diode keeps part of its
   current through CUX's 2 uA (3 I0 is 4.1, 2.6 and 5.9 uA at tt, slow and fast,
   from MUX's rest currents in the design's Rest states table, so least at slow),
   the high-pass of UPX
   falls to about 0.1 us, and MDBK is three copies of MUX. On the nominal
   extracted core (release bench, probe=1) the DN stage now fires once after the
   release at tt and fast and twice at slow (two, five and one before), the
   second rise is 80.9, 98.4 and 9.3 mV (103.8, 107.3 and 82.5 mV), and VOUT is
   back within 12 mV after 1.87, 1.96 and 0.30 us (2.52, 3.24 and 1.85 us). It
   costs about 3 mV of undershoot, 2 to 6 mV of overshoot and 2.4 uA of ground
   current at tt (run iq01_fix). All 100 draws of the release_mismatch row now
   regulate (CI run of commit d596ce4, drift at most 1.02 mV). The same stiffer
   comparison slows the falling line step at slow, where VOUT now dips to 0.960 V
   and needs 3.357 us to come back within 2% (3.006 us before), so line_step
   misses its 3 us by more.

Undershoot at slow, 85 C, 1.95 V (open)
   The 0.1 to 5 mA step at the slow process and passives with 85 C and VIN at
   1.95 V, a crossing that no record had run, dips 151.5 mV against 150 mV (row
   undershoot_slow_hot: release bench, 18 um leg for 5.04 mA, 0.5 ns steps,
   extracted core, netlist of commit 3e68500, run hot_3e68500). VOUT holds
   1.204 V until the load passes about 0.2 mA, falls to 1.052 V in about 20 ns as
   the current edge rises, turns within 5 ns once the DN stage pulls VG, swings
   up to 1.336 V and is back within 12 mV 35 ns after the dip. The netlist of
   commit b03fcab gave 147.8 mV there (run hotp_b03fcab), so MDBK at three MUX
   copies and MUXR at 3 I0 took the last 3.7 mV. The same bench with 2 ns steps
   reads 143.9 mV, because the dip lasts only about 10 ns, and the tran bench's
   20 um leg carries less than 4.9 mA at this crossing.

   The nodes show the cause (run hotp_3e68500, and run hots on the schematic,
   which dips 141.2 mV). Until NDB rises MP's gate follows VOUT through CM, so
   the whole step comes out of the 200 pF. MDBK, in triode at rest, carries MDB's
   2.7 uA until MDB passes MDBK's saturated current, which falls with UPX. MDB
   lags MGD: with VOUT 58 mV down, MGD carries 3.6 times its rest current and MDB
   only 2.1 times, because DGD carries 24 um2 of 1 um lvt gate. NDB crosses
   0.4 V only when VOUT is about 85 mV down.

   Attempts, each on the extracted core with this step and with the nominal
   release bench at tt, slow and fast (probe=1, second rise after the release
   against 80.9, 98.4 and 9.3 mV on the same netlist, run att_base), runs att_c1
   to att_c26 kept outside the project:

   - MDBS 24 um: 150.1 mV, second rise 88.7, 107.1 and 22.2 mV.
   - MDBD 0.84 um: 149.9 mV, second rise 12.1 mV at fast.
   - MDB 20/1 um: 143.8 mV, second rise 100.5, 112.6 and 70.4 mV.
   - MDBS and MDBD as nfet_01v8_lvt: 146.2 mV, second rise 92.1 mV at fast.
   - MDB 24/1 and MDBK 36/1 um (the comparison scaled by 1.5): 147.8 mV, second
     rise 96.4, 114.6 and 24.0 mV.
   - CDG at 36 or 31 um with MDB 20/1 um: 145.9 and 148.2 mV, second rise above
     100 mV at tt. The line step at slow improved to 3.08 us with the smaller CDG.
   - RUX at half length alone: 151.6 mV, second rise 69.9, 93.9 and 0 mV.
   - RUX at half length with MDB 20/1 um: 143.9 mV, second rise 93.8, 108.2 and
     40.3 mV.
   - MLD and MDB at 0.5 um (8/0.5 and 16/0.5): 122.4 mV, second rise 101.3,
     100.0 and 97.7 mV.
   - MLD 4/1 and MDB 8/1 um (half the gate area at 1 um) with RUX at half
     length: 148.1 mV.
   - MLD 8/0.5 and MDB 12/0.5 um with RUX at half length: 137.7 mV, second rise
     66.7, 79.1 and 0 mV, but MDB carries 3.3, 2.8 and 3.7 times MGD's current at
     rest (schematic, tt, slow, fast), so MDBK at three copies left the NDB
     comparison about 1.9, 2.1 and 1.8 against a 4-sigma spread of about 1.9 (by
     hand), under its margin at tt and fast.
   - The same with MDBK at three and a half MUX copies: 142.4 mV, second rise
     41.8, 73.6 and 0.4 mV, but 3 to 4 mV more overshoot from the shorter RUX,
     and with 20 pF at slow VOUT stays about 45 mV high after the release and is
     back within 12 mV only after 2.40 us (check_tran_20p, 0.91 us on the
     netlist of commit 3e68500).
   - MLD 8/0.5 and MDB 12/0.5 um with MDBK at three and a half MUX copies
     (28/1 um) and RUX as it is (commit 5739d57): 142.3 mV (run att_c26), second
     rise 68.6, 77.8 and 6.6 mV on the nominal release bench. But after the
     first peak VOUT sinks slowly, so the recovery after the release grows:
     recovery_stretch 2.20, 1.99 and 0.27 us at tt, slow and fast against 1.84,
     1.83 and 0.27 us (CI runs of commits 3c63446 and d596ce4), 18 % longer at
     tt, and at slow VOUT first dips 14.5 mV below its level, a second crossing.
     With 20 pF at slow VOUT stays about 40 mV high after the first peak and is
     back within 12 mV after 2.16 us against 0.91 us (runs att_c26/t20 and
     att_base/t20). The sign-off rows held at every corner (CI runs of commits
     98a8d49 and 3c63446).

   Each attempt that met 150 mV and was run through the release lengthened a
   listed miss (the second rise after the release, the 20 pF release or the
   recovery) by more than a tenth at some corner, or left the NDB comparison
   under its 4-sigma margin. The release figures of MLD 4/1 and MDB 8/1 um with
   RUX at half length were not recorded. None was kept. The netlist is that of commit 3e68500, and the miss stays in the pending
   list as undershoot_slow_hot with 151.5 mV.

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

Dead time after a second enable
   While BIAS_EN was low, MB's gate floated, and VOUT discharging pulled it to
   about -0.6 V through CB. After a second enable MB1 then drained the injection
   into VOUT until RB times CB (about 2 us) recovered it, so the outputs stayed
   near zero for about 1.5 us (IFIX reached half its final value 1622 ns after the
   second enable against 184 ns after the first, at tt). A 1/0.5 um nfet now holds
   the gate at VSS while BIAS_EN is low, and the second enable is as fast as the
   first at every corner (185 ns at tt, 304 ns at slow, 158 ns at fast).

Gate hold against the first-cut wake-up
   On the first-cut core (boost ended by a replica) any defined level on MB's gate
   while disabled moved the first wake-up, because the floating gate had settled
   near 0.85 V at tt, which kept I0 off during the ramp and delayed the hand-over.
   With the gate held at VSS the hand-over came about 0.4 us earlier, while START
   was still high, the replica let the boost re-assert, and VOUT peaked at 1.40 V
   and entered 2% at 7.85 us instead of 6.25 us at tt (READY margin 0.30 us
   instead of 1.90 us). Holding the gate at VIN, or at VIN less an nfet threshold,
   was worse on that core (in band at 8.3 and 8.1 us). The hold at VSS was kept
   because it gives the same state at every enable. On the core with the window
   drive the same comparison runs the other way: the first wake-up enters 2% at
   4.93 us with the hold and the floor, against 5.37 us with the floating gate,
   and the READY margin is 3.22 us against 2.78 us.

Trip loop zero state
   Keeping the trip loop running for the floor would have left its zero-current
   state as a valid operating point once the start-up reference was cut, since
   the loop's kick came from that reference. A floor that is dead at rest looks
   exactly like a working one until VOUT falls. The kick now comes from the pfet
   reference PD, so it exists whenever any bias current flows.

Latch inverter threshold
   The first netlist of the latch had its long device on the nfet side, which puts
   the inverter threshold near the top of the D swing, where a dip coupled by the
   enable edge could latch D and cut the start-up at once. The long device is now
   the pfet. D stays at 1.79 V (tt), 1.49 V (slow) and 1.93 V (fast) until the
   hand-over, which comes at VOUT = 1.02, 1.05 and 0.95 V on the first and the
   second enable alike.

READY with EN tied to VIN
   With EN tied to VIN through a VIN ramp there is no reset, and the sequencer's
   flops come up in an arbitrary state. At slow READY was high at 5.0 us, while
   VIN passed 0.9 V and VOUT was at 0.08 V. This is outside the specified use (EN
   must be low while VIN ramps) and is recorded, not mended. The sequencer has no
   power-on reset.

Control-voltage amplifier
-------------------------

Supply ramp through the Miller capacitor
   On the 1 us line step at 5 mA and slow, VOUT rose to 1.43 V and was still 5 to
   10 mV high when VIN fell again 5 us later, with VG only 7 mV short of its final
   level (line bench with the core's nodes saved, schematic, run lp0). VS3 followed
   VIN up by 155 mV (97 mV at tt) although the driver's current fell. The 2 pF
   Miller capacitor from X to VS3 had to carry 0.9 uA to let X follow VIN, about the
   whole tail current, so the pair slewed and VS3 went along. A capacitor from X to
   VIN (4, 8 and 16 pF, runs lq_L1 to lq_L3) changed nothing, because X already
   followed VIN and the current still had to come from the pair. The amplifier is now
   a single-stage OTA with diode loads and 10 pF from VS3 to VSS (runs lq_L4 to
   lq_L8 and l9, the last kept), and the line step settles within 2.8 us at every
   corner on the schematic.

Offset of the single-stage amplifier
   The first OTA ran its tail at I0 with a 9:1 driver and 4/4 um diodes. On the
   schematic at tt (mismatch bench, run mm_ota) one seed of the first nine was
   14.7 mV off and two were 7 mV off, where the Miller amplifier had given at most
   8.7 mV over 16 seeds (extracted core in CI), because a ratio error at VS3 is
   now divided by the OTA's transconductance alone. The tail now runs at 3 I0
   with a 3:1 driver, so MLX and the tail's reference are three and four times
   larger at the same driver gate. Over 16 seeds (run mm_l9) VOUT is -12.1 to
   +7.7 mV off, 3 sigma 18.1 mV against 10.7 mV before. By hand the spread comes
   from ratio errors at VS3 that the OTA passes on divided by its
   transconductance alone (MLX against the driver, the tail against IAMP, and the
   core's sinks under VS3 against their reference). Which of them dominates was
   not measured. The error is reported, not bound, and stays within the 24 mV of
   the VOUT row. It is the price of the line step.

Phase margin at fast
   The first cut had 1 pF of compensation and a series resistor of 1/gm of the
   driver, and gave 37 degrees at fast. The driver carries only MC3's 1 uA, so its
   gm is about 9 uS at 85 C and the output pole sits at a few MHz, while unity gain
   was at 1.5 MHz. 2 pF and about 100 kohm now put a left-half-plane zero near
   1.5 MHz, for 68.8 degrees at fast.

DN stage idle under mismatch (open)
   One of the 16 tt mismatch seeds of the dc bench on the extracted core (sample
   6) does not regulate. After the release of HOLD, VOUT sits at 1.26 V, NDB is at
   0.41 to 0.49 V instead of about 0.03 V, so MDBS sinks from VG at rest, and the
   DN and UP stages then drive each other in 20 ns bursts (VG down to 0.86 V, the
   supply current up to 2.3 mA). VOUT climbs to 1.6 V by 17 us and swings by about
   0.19 V. The core alone on the schematic at tt (development deck core_idle, 16
   seeds, run idle1) shows the cause. MDB carries 0.76 to 1.92 times MDBR's
   current, about 1.3 times on average, because MDB's drain sits near VSS while
   MDBR's sits at the diode level of MDRD, and at L = 0.35 um that drain voltage
   counts. The spread is about 0.27 in the log of the ratio, so the twice-idle
   sink of MDBE leaves only about 1.6 sigma, and seed 5 (1.92 times) already puts
   380 nA into VG with 6.5 mV of ripple on VOUT. Three attempts, each on the
   core alone at slow against 137.4 mV of undershoot (core_release): MDB and
   MDBR at 2/0.7 um or 1.4/0.5 um cost 31.8 or 17.2 mV of undershoot and still
   left a seed at NDB 0.40 V; MDBE at 2.5 or 3 times MDBR cost 5.5 or 9.6 mV;
   MDRD and MDBE as nfet_01v8_lvt (a lower replica drain) cost 2.5 mV and moved
   the mean ratio only to about 1.26. The undershoot has no margin to pay for any
   of them at slow, so the stage is unchanged and the case is listed in
   signoff/pending as mismatch_runaway. The regulator without the sequencer on the
   drawn core (development deck mismatch_analog, run mma2) shows the same family
   of faults on other seeds: at slow seeds 7, 10 and 12 of 16 settle 40 to 162 mV
   high, and at fast seeds 10 and 12 fall into a limit cycle after the 5 to
   0.1 mA release (VOUT up to 1.84 V, ripple 80 to 86 mV).

Core layout
-----------

Overshoot lost to wiring on the UP stage (open)
   On the drawn core the 5 to 0.1 mA release at fast overshot by 159.8 mV on the
   core alone (development deck core_release) against 143.9 mV on the schematic.
   Deleting the extracted capacitances of groups of nets from a copy of the
   netlist located it: without those of DGU, NUB, NLU, NUBR and DGUR 147.1 mV,
   without NUB's alone (12.8 fF) 151.1 mV, without DGU's and NLU's 153.1 mV,
   without VG's 156.7 mV, without SGU's 159.1 mV. The UP load group now sits
   ahead of MGU in its row, so that the DGU and NUB tracks no longer run side by
   side (DGU 12.4 to 9.3 fF, DGU to NUB 1.6 to 0.3 fF), which gave 155.3 mV. A
   larger gap between fast tracks (0.7 to 1.2 um) changed no capacitance by more
   than 0.4 fF and was dropped.

   MUB and MUBR at 3/1 um instead of 2/1 um gave 127.2 mV on the schematic and
   140.9 mV on the drawn core at fast (138.8 mV on the whole circuit, tran bench),
   but on the drawn core the 100 ns release of the edges deck at tt then started
   a limit cycle between the UP and DN stages (VOUT 1.13 to 1.32 V, still running
   6 us later), which the schematic and the 2/1 um stage do not show. MUB and
   MUBR are back at 2/1 um. The overshoot at fast stays listed in
   signoff/pending.

Undershoot lost to wiring on the DN stage
   The first floorplan grouped the devices by type (nfet rows, pfet rows, one row
   with every resistor) and joined the channels through spines at the right edge.
   The DN class-B stage then had 58 fF on DGD, 56 fF on NDB and 68 fF on NLD, and
   core_step gave 194 mV of undershoot at tt on the extracted layout against
   128 mV on the schematic. Deleting the extracted capacitances of the DN stage
   nets from a copy of the netlist brought it back to 131 mV, and deleting those
   of every other net left it at 192 mV. The rows now follow the circuit, with
   each stage in one row with its resistor and its inner nodes on the lowest
   tracks, which cut DGD to 8 fF, NDB to 6 fF and NLD to 4 fF, and the
   undershoot at tt to 139 mV.

DN stage still the most sensitive part
   With the window drive in the core (commit 998d240) the same deletion test at
   slow gave 155 mV with every capacitance, 146.6 mV without those of DGD, NDB
   and NLD (23 fF in all), 152.5 mV without those of VG and 154.9 mV without
   those of NA, VSET and the window nodes. About 0.4 mV of undershoot per fF on
   these three nodes is a property of the circuit, so the layout keeps them
   short and away from the VSNS and VOUT plates, which took slow from 155.0 to
   152.9 mV. Spacing VG, SGD and SGU apart from their neighbours changed nothing
   and was dropped.

N-well too narrow on minimum pfets
   A 0.42 um pfet with a 0.18 um well enclosure has a 0.78 um n-well, under the
   0.84 um minimum (nwell.1 in both decks). The well is now at least 0.84 um tall.

Latch-up distance on long devices
   MP (39 um) and the 28 um long boost sink of the first core had diffusion more
   than 15 um from a tap, which Magic reports (LU.2, LU.3). Devices longer than 10 um now have a
   tap at each end, and those longer than 20 um a tap strip under the far end,
   tied to the source strips.

Spine ends short of their vias
   A met3 spine that ended at the edge of its last track left 0.05 um of met3
   around the via2, under the 0.065 um enclosure. Spines now run 0.3 um past
   their last track.

Undershoot read before VOUT had settled
   With the step at 9 us, VOUT was still bleeding off the wake-up overshoot
   (about 1.6 us per e-fold at 0.1 mA) and sat 7 mV above its final level, which
   counted as undershoot. The step is now at 13 us, when VOUT is within 1 mV of
   its final level.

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

Antenna figure with no summary line
   The first flow run (build/work/logic/flow1) stopped with "antenna report has no
   'Found N net violations' line": the flow's drt_antennas.log holds only the
   violating nets and is empty when there are none. The script now reads
   ``detailedroute__route__drc_errors`` and
   ``detailedroute__antenna__violating__nets`` from the route metrics
   (5_2_route.json) and fails when either is missing (commit aa99f64).

Tie cell against its neighbour
   The tie cell that drives the synchroniser's first D input (conb_1) was placed
   against a clkbuf_2. The stock DRC deck checks no FEOL rule, so an npc.2 break
   there would pass unseen. flow/padding.tcl gives conb_1 one free site on each
   side before every legalisation (PRE_DETAIL_PLACE_TCL,
   PRE_REPAIR_TIMING_POST_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL), and the
   routed block then has a fill_1 on each side of it (commit 512b3af). A KLayout
   check with the FEOL rules switched on (verification records, Sequencer logic)
   found no break before or after.

Clock period read as picoseconds
   The flow takes ABC's target from the SDC's ``-period`` as picoseconds, which
   would have asked ABC for 100 ps. flow/config.mk sets
   ``ABC_CLOCK_PERIOD_IN_PS = 100000``. Seen in the flow's scripts before the
   first run, not in a run.

Model
-----

Dc sweeps of the core fixture too slow
   With VG, VOUT and VSNS held by sources, every dc point of the core needed dynamic
   gmin stepping, so MP's sweep alone took 166 s and the bench 4 min 20 s at tt. The
   sweeps are now slow transients (20 us each way), with both passes averaged to cancel
   the capacitive currents, and the bench takes about 70 s.

Joint fit of the static drive
   Fitted all at once, the main loop's tanh traded itself for a straight line (width
   above 1 kV) while the window steps took the whole curve, 0.94 uA rms. The main
   loop is now fitted within 40 mV of balance with its width held under 150 mV, and
   each window side is fitted to what is left on its own side. The low side needed
   two steps, because its current keeps growing from 12 uA at -90 mV to 18 uA at
   -200 mV. The fit is now 0.40 uA rms at tt.

Model undershoot 27 mV above the transistors at tt
   The model and the extracted core agree within 1 mV on VOUT and 4 mV on VG for the
   first 50 ns of the step (run m7, which also saves VG). Between 50 and 60 ns the
   core's VG falls 0.23 V and the model's 0.17 V, and the model ends 27.4 mV deeper.
   The block runs show why. The DN stage fires after a near-fixed delay of 5 to 7 ns
   once the high-passed drop of VSNS passes about 50 to 80 mV, and then rises within a
   few ns (from 8 to -352 uA between 8 and 16 ns of a -10 V/us ramp). A lagged slope with a dead zone, a saturating power law
   and one first-order lag fits the long decay well but gives only -207 to -245 uA at
   that onset. The variants below were run at tt:

   .. list-table::
      :header-rows: 1

      * - Boost fit
        - Model undershoot (mV)
      * - lagged slope and a saturating power law, no dead zone, no delay
        - 159.7 (run m5, boost height under 0.2 mA)
      * - as above with a first-order delay and dead zones
        - 163.3 to 163.5 (runs m6, m8, m9)
      * - separate lags for the DN and UP stages
        - 165.6 (run m10)
      * - the delay as three cascaded lags
        - 169.5 (run m11)

   The first variant misses least but fits the block runs worst (33 uA rms). Separate
   lags fit them best (about 17 uA rms) and miss most but one. The bench keeps the
   single lag with dead zones and a delay (18.8 uA rms), and no variant was chosen by
   its undershoot. A sense-node state (the source of MGD charged through CDG, with an exponential
   MGD current) fitted the onset better on the saved block data but drifted to its
   linear limit or capped the peak, and was not put into the model. A pure transport
   delay would fit the data best, but absdelay is one of the functions that OpenVAF
   compiles wrongly.

   The second attempt read the block runs more closely (the tt block run of the CI
   run of commit ce59ea2, boost.raw, read by scratch scripts kept outside the
   project). Both stages fire once the drop (rise) of VSNS passes 100 to 140 mV at
   every rate from 5 to 25 V/us, and then rise within about 2 ns (-49 to -357 uA
   between 14 and 16 ns of the -10 V/us ramp), but while VSNS is held the current
   persists down to about 80 mV of drop high-passed with the first fit's 103 ns:
   the stage has a memory, which no function of one linear high-pass can give.
   Fits of that block run by the same scripts, rms error over the whole run:

   .. list-table::
      :header-rows: 1

      * - Stage form
        - rms error (uA)
      * - the bench's first form (lag after the drive)
        - 18.8
      * - drive after the lag, one or two lags
        - 18.6, 18.3
      * - sense node with exponential pull-back, lag before the drive
        - 11.4
      * - the same with the lag after the drive
        - 13.1
      * - the drive as a function of the sense current, lag before or after
        - 36.2, 13.3
      * - sense node and output mirror, no lag
        - 35.1
      * - sense node, 2 ns lag and output mirror (idle current held at 1 uA)
        - 5.4

   The last form models the stages as they are drawn: the source of the sense
   device with an exponential pull-back, the lag of its load node, the drive, and
   the output mirror whose pole moves with its current. It went into the bench with
   the lag and the idle current fitted too. The form was chosen by these fits and
   not by the undershoot. The bench prints the fit error: 4.1 uA rms at tt (5.6 uA
   within 20 ns of each ramp edge), 4.6 uA at slow and 4.6 uA at fast (runs n2_tt,
   n2_slow, n2_fast). On the step the model then gives 129.2 / 147.7 / 135.6 mV
   against 136.0 / 145.2 / 142.0 mV on the extracted core at tt / slow / fast (same
   runs), agreement 6.8 / 2.5 / 6.4 mV. Both rows are met.

Fit of a stage that never fires
   With the DN driver drawn in the wrong flavour (the model's planted fault), the DN
   stage gives no current within the 150 mV ramps, its parameters ran off without
   bound, and ngspice refused the model card (mdn = inf) at tt and slow, so the row
   gave no value there (runs f2_tt, f2_slow). Every stage parameter is now fitted
   within a range, and the fault gives a figure: 247.7 mV at tt and 222.1 mV at slow
   (runs f3_tt, f3_slow).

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

Loop benches reading a margin on a loop that leads
   With the amplifier's compensation resistor wired to the mirror's diode side (D1)
   instead of X, in an altered copy, vset_loop printed 385 degrees of margin at tt
   and fast. The loop phase was +54 degrees at 100 Hz and +204 degrees at 0 dB, an
   open-loop pole in the right half-plane, and 180 plus the phase meant nothing.
   Both loop benches now print no margin and fail when the phase at the lowest
   frequency is positive or the phase at 0 dB lies outside 0 to -360 degrees. Run:
   ``signoff sim`` of vset_loop on that copy at tt, which now ends with that error.

Line rows refused for a deck without {vdd}
   With the stretch rows line_up and line_down added, ``signoff sim`` stopped
   with "the deck of bench line never uses {vdd}, which this row or its corners
   set". The line deck drives VIN from its own PWL between 1.5 and 1.95 V. Both
   rows now give that as their reason (commit febf445), and the corner sets
   process, temperature and passives only.

Transient stop time taken from a parameter
   The first load_limit deck wrote ``tran 5n {t_stop}`` inside .control, where
   ngspice does not expand parameters, and the run ended with "TSTOP is invalid".
   The stop time is now a literal.

Load ramp that measured tracking instead of load
   With the overload gate ramped over 10 us the load current rose at up to about
   30 mA/us, and VOUT hung near 1.15 V, on the edge of the window drive, from
   0.4 mA upwards. The band's edge read 0.21 mA at tt. Over 300 us VOUT stays
   within about 10 mV of its settled level at 5 mA and leaves the band at 66 mA.

Loaded level read during the wake-up tail
   load_limit first took the loaded VOUT from 7 to 8 us, where it was still
   falling after the wake-up peak (1.2123 V at tt), so the rise on opening the
   leg read 74 mV. It is now read from 23 to 24 us, after the leg has closed
   again (1.2035 V, rise 83 mV).
