Manrail design
==============

Manrail is a capacitor-less 1.2 V regulator for the switched core domain of a
SKY130 microcontroller. It runs from VIN = 1.5 to 1.95 V over -40 to 85 C and
serves 0.1 to 5 mA into the domain's own 200 pF. The core is a flipped voltage
follower (FVF) with a folded common-gate error stage, after "An
Output-Capacitorless Low-Dropout Regulator With Direct Voltage-Spike Detection"
(Sections II and III). MIM capacitors couple VOUT into the bias paths that charge
and discharge the pass gate, so the gate current rises only while VOUT moves.

The figures quoted below are from the schematic unless they say otherwise. Those of the sign-off rows come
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
biased from IC2, so MC1 carries its own fixed current at balance. MC1 and MC3 run
at 2.5 I0, so MC1 gives about 25 uS at every corner.

The control-voltage generator sets VSET = VREF - VSG(MC3). MC3 is a diode of
MC1's size, drawn beside it, sunk by a copy of IFIX, and its source VS3 is held at
VREF by manrail_vset. VOUT = VSET + VSG(MC1) = VREF, and the offset is the VSG
difference of MC1 and MC3.

The Miller capacitor CM (about 8 pF of MIM plus MP's Cgd) runs from VG to VOUT,
MP's drain. Only MC1, the coupling capacitors and their paths sit on VSNS, so
a loop break at VSNS measures the regulation loop that the phase budget describes.

Gate drive
----------

Five kinds of path act on the pass gate. Their rest states are set by
construction (see "Rest states" below), so that no path is held off by the
difference of two nearly equal currents.

.. list-table::
   :header-rows: 1

   * - Path
     - Acts on
     - At rest
     - Moves VG when
   * - MC1 through MC2
     - VG, through node A
     - 2.5 I0, its own fixed sink
     - always, about 25 uS
   * - UP and DN mirrors (MUP1 to MUP3, MDN1 to MDN3)
     - VG and node A
     - a quarter of I0 each, matched
     - VOUT moves faster than the RC corners (about 1 MHz)
   * - DN and UP gain stages
     - VG
     - off, comparison node at its rail
     - VOUT falls (rises) faster than about 0.5 V/us
   * - window drive (MWL, MWH)
     - VG
     - off, comparison node at its rail
     - VOUT is more than 50 to 70 mV off its target
   * - power-down and discharge release
     - VG, VOUT
     - off, gate beyond source or at VSS
     - CORE_EN low, START
   * - MP conduction sense (MPR, RP)
     - the UP stage and the high side
     - RP high
     - MP carries less than about 25 uA

The UP and DN mirrors follow Fig. 4 and Fig. 5(a) of the paper. The gate of MUP1
(nfet) is biased through RUP from the IUP diode and coupled to VSNS through CUP
(about 1.9 pF). The gate of MDN1 (pfet at VIN) is biased through RDN from the IDN
diode and coupled through CDN. A drop of VOUT cuts the UP current into VG and
raises the DN current out of node A. Both idle at a quarter of I0 into VG and node
A, which keeps their mismatch below 5 mV of VOUT at 4 sigma. RUP and RDN are about
85 kohm, so the RC corners sit near 1 MHz.

The gain stages carry the large-signal drive. Each ends in a wide output device
straight onto VG (MDBS, nfet 20/0.18 um, and MUBS, pfet 12/0.18 um) whose gate is a
comparison node. A copy of a fast signal charges that node, and a copy of the
opposite direction's coupled device discharges it.

- DN stage. CDG (about 4 pF) drives the source of the common-gate nfet MGD, whose
  idle I0 comes from an IFIX copy. The capacitor current flows through MGD from the
  first nanosecond of a fall, so the stage follows the slope of VOUT. The lvt
  mirror MLD:MDB (8/1 and 16/1 um) doubles it into node NDB, where MDBK, three
  copies of the UP stage's MUX, sinks 6 I0. MDBD and MDBS copy the excess 20 times into VG.
- UP stage. UPX is coupled to VSNS through CUX (about 4 pF) and held through RUX
  (10 kohm) at the level of the MUXR diode, which MUXI feeds with 3 I0. With
  MUXR's 1/gm in series the high-pass is about 0.1 us, and UPX follows the spike
  itself. MUX (nfet 8/1 um) idles at 2 I0 and drains node NUB, which MUBK, five
  copies of MDN1, feeds with 5 I0. MUBD and MUBS copy the excess 12 times into VG.

Because each stage's comparison current is the other direction's coupled device,
it collapses while VOUT moves the stage's way and grows as soon as VOUT turns. On a
fall MUX's current drops with UPX, so the DN stage fires at a smaller slope than
its rest ratio suggests, and on the rebound MUX's current rises and empties NDB
within a few nanoseconds. The stage current follows the slope of VOUT and falls
back as VOUT stops, so after each 200 pF step VOUT crosses its settled value by more
than 12 mV at most once, except after the release at slow on the drawn core. What
is left after the release is a second rise of VOUT, described under the MP
conduction sense below. The first version held its class-B stages off by subtracting
twice a replica's current from that of a small lvt device, which left about 1.6
sigma, and its stages kept pulling VG until their sense nodes recovered.

After the release the UP stage alone would hold VG well past its light-load
level, so MP switches off completely, VOUT falls at the load's 0.5 V/us, and the
gate cannot come back by the time VOUT reaches its target. The DN stage then fires
on that fall and VOUT swings up again. MPR, a 1/25 copy of MP, meets I0 at node
RP, so RP falls once MP carries less than about 25 uA, and it then stops the UP
stage and the window's high side. RP falls only late in the UP burst, so VG still
goes about 0.18 V past its light-load level at tt (0.3 V without RP). When VOUT is
back at its level the DN stage fires once at tt and fast and twice at slow. It
pulls VG 94 and 115 mV below its level at tt and slow (9 mV at fast), and VOUT
rises a second time by 81, 98 and 9 mV before it settles (release bench with
probe=1, extracted core, nominal devices, run relx_fix, read from its raw files). This
is open (release_rebound in the pending list).

The light-load fall after the release is where this collapse hurts. With MP off,
the 0.1 mA load discharges 200 pF at about 0.5 V/us, and CUX then draws about
2 uA from UPX for as long as the fall lasts. The DN stage's own trip slope lies
below that fall at every corner (by hand, and the nominal extracted core fires at
tt, slow and fast, run relx_fix), so the stage fires at its end and pulls VG below
its light-load level, and the rebound fires the UP stage. With MUXR at I0 the
diode starved during the fall, MDBK let go, and under mismatch the
exchange between the two stages grew into a limit cycle in which VOUT climbed to
1.76 V (two draws in 100 at tt, see "Release under mismatch at tt" in
doc/failures.rst). MUXR is now fed with 3 I0 (4.1, 2.6 and 5.9 uA at tt, slow and
fast, three halves of MUX's rest current in the table under "Rest states") and
MDBK is three copies of MUX, which weakens each firing enough that the
exchange dies out at tt and fast. At slow the feed only just exceeds CUX's
current, and two of 100 draws there still settle into a limit cycle (run
rel100_sf, open in the pending list). A floor on NDB that kept the stage quiet
through the fall cost 30 mV of undershoot or more on the schematic, because the
stage fires early in the load step's current edge. The release_mismatch row runs the 100 draws at tt.

The stage outputs are nfet_01v8 and pfet_01v8 at L = 0.18 um, because an off lvt
device still leaks into VG at fast, and every 0.1 uA into VG moves VOUT by about
4 mV.

Window drive
------------

The spike paths act only through capacitors, so outside their high-pass window the
pass gate moves only on bias-level currents. Two replicas of MC1 at I0, MWL and MWH
(pfet_01v8_lvt, 20/4 um, wells at their sources), compare VSNS with the target and
drive VG directly while VOUT is outside a window of 50 to 70 mV. Both are off at
rest, so the small-signal loop and the phase budget do not see them.

.. list-table::
   :header-rows: 1

   * - Side
     - Comparison
     - Output
     - Held off
   * - low
     - node L gets 0.375 I0 from an IDN copy and loses MWL's current (mirror MWLD,
       MWLM). MLL carries the deficit once VOUT is about 70 mV low.
     - MLS, 32 times MLL, sinks from VG, up to 12 I0 with MWL off
     - CORE_EN low
   * - high
     - node H loses 2 I0 to an IFIX copy and gets MWH's current. MHD carries the
       excess once VOUT is about 50 mV high.
     - MHN copies it into the pfet diode MHP through MHL, which caps it at 2 I0,
       and MHS sources four times that into VG (at most 8 I0)
     - HOLD high

The replicas take their gate from their own reference VSETW, made by MC3W (two MC3
in parallel at I0 each) from VS3 and sunk by 2 I0, so it has MC3's VSG at the
replicas' current. Their gate capacitance (about 1 pF, mostly to their wells at
VSNS) drags the gate with VOUT, and on VSET beside MC1 that carried the reference
along with VOUT through a 1 us line step, so the replicas saw no error.

MHP and MHS are pfet_01v8, because an lvt output leaks into VG at fast even with its
gate at VIN. MLL, MLS and the copy MKN are built of 1 um fingers, because a 0.5 um
wide nfet has a visibly higher threshold.

Wake-up drive
-------------

The low side is also the start-up drive. While START is high and VOUT is far below
its target, MWL is off, so MLS sinks its full 12 I0 from VG and VOUT ramps through
CM. Over the last 70 to 150 mV the deficit tapers to zero, so the ramp ends on the
error itself, not on a trip. The UP and DN mirrors are shut while the low side
carries more than a quarter of its full current during START: node K gets 0.125 I0
from an IDN copy during START and loses a copy of MLL's current, BG is its inverse
and shuts the mirrors, and K is held high outside START. The count releases the
hold at 48 and raises READY at 80. The gain stages and the high side stay off while
HOLD is high.

The output discharge (SPD with RPD) is released by the core itself, not by
CORE_EN. Its gate PDG is not (CORE_EN and (START_N or RP)), where RP rises once
MP conducts about 25 uA. During START the gate's first swing from VIN down to MP's
threshold therefore flows into the discharge path, and VOUT is released only when
MP starts to charge it. With 12 pF of CM and 20 pF of load the first version let
that swing pull a floating VOUT down to -0.2 V.

Rest states
-----------

Every device that drives VG or node A either carries a bias current copied from a
counterpart of the same geometry, or is off with its comparison node at a rail.
The error of a rest current k is referred to VOUT through MC1 as

    dV_k = (I_k / I_1) * ((gm/ID)_k / (gm/ID)_1) * dVth_k,

with I_1 and (gm/ID)_1 those of MC1 and dVth_k the 4-sigma threshold difference of
the pair that sets I_k (kit mismatch coefficients 3.36, 5.86 and 10.9 mV um for
nfet_01v8, pfet_01v8 and pfet_01v8_lvt, divided by the square root of the area).
The operating points are from the regulator without the sequencer at 0.1 mA
(schematic, development deck core_op, run op in doc/verification.rst, section
"Second-version gate drive").

.. list-table:: 4-sigma VOUT error of the rest currents into VG and node A (mV)
   :header-rows: 1

   * - Pair
     - I_k at tt (uA)
     - 4-sigma dVth (mV)
     - tt
     - slow
     - fast
   * - MUP2:MUP3 (lvt 16/2, 8/2)
     - 0.26
     - 13.3
     - 2.1
     - 1.6
     - 2.5
   * - MUPR:MUP1 (nfet 16/2, 8/2)
     - 0.26
     - 4.1
     - 0.8
     - 0.7
     - 1.0
   * - MDN2:MDN3 (nfet 16/2, 4/2)
     - 0.31
     - 5.3
     - 1.3
     - 1.0
     - 1.5
   * - MDNR:MDN1 (lvt 8/1, 8/1)
     - 0.31
     - 21.8
     - 3.5
     - 2.7
     - 4.0
   * - sum of squares
     -
     -
     - 4.3
     - 3.4
     - 5.0
   * - plain sum
     -
     -
     - 7.7
     - 6.1
     - 8.9
   * - leakage of MDBS, MUBS, MLS, MHS and SPG
     -
     -
     - 0.01 nA
     - under 0.01 nA
     - 1.9 nA, 0.06 mV

The 4-sigma sum stays within 8 mV at every corner, and the plain sum within
10 mV. MC1's own sinks and MC3 are sized for the reported mismatch row: MC1:MC3
gives 6.9 mV and each of MFIXR:MFIX1 and MFIXR:MFIX3 about 10 mV at 4 sigma,
15.9 mV together at tt, or 11.9 mV at 3 sigma.

The gain stages and the window sides are off because a copy of a well-matched
current exceeds the current it compares against. Each ratio is taken with the
drain-voltage difference of the copy against its diode, because an lvt device at
L = 1 um gives 0.27/V of gds/ID, and MDB with its drain near VSS runs 1.33 times
MLD's share.

.. list-table:: Comparison margins at rest, schematic, 0.1 mA (tt / slow / fast)
   :header-rows: 1

   * - Node
     - Current that would fire the stage
     - Current that holds the node at its rail, saturated near the trip level
     - Measured ratio
     - 4-sigma spread of the ratio (hand sum)
   * - NDB
     - MDB, 2.95 / 1.95 / 4.09 uA
     - MDBK (then 2.5 MUX copies) with its drain at 0.4 V
     - 1.97 / 1.87 / 2.04
     - 1.8: MLD:MDB 4.7 mV, SGD:MFIXR 2.4 mV, MDBK:MUXR 1.9 mV, MUXI:MDNR
       5.5 mV, IFIX against IDN 6 %
   * - NUB
     - MUX, 2.75 / 1.72 / 3.92 uA
     - MUBK (five MDN1 copies) with its drain 0.5 V below VIN
     - 1.83 / 1.95 / 1.85
     - 1.6: MUX:MUXR 2.1 mV, MUXI:MDNR 5.5 mV, MUBK:MDNR 4.2 mV
   * - L
     - MWLP, 0.53 / 0.35 / 0.73 uA with its drain near VSS
     - MWLM (copy of MWL's current) with its drain at 0.3 V
     - 1.89 / 1.92 / 1.89
     - 1.7: MWLP:MDNR 8 mV, MWL:MC3W 1.5 mV, MWLD:MWLM 1.7 mV, IFIX against IDN
   * - H
     - MWH, 1.06 / 0.74 / 1.46 uA
     - MWHS (2 I0) with its drain at 0.3 V
     - 1.91 / 1.95 / 1.88
     - 1.35: MWH:MC3W 1.5 mV, MWHS:MFIXR 2.1 mV, MFIXW:MFIXR 2.1 mV

The ratios were read on a copy of the core with a second instance of each holding
device beside the first, its drain held near the trip level by a source (kept
outside the project, regulator without the sequencer, at 9.8 us). Every ratio clears
its 4-sigma spread, the DN stage by the least: 1.87 against 1.8 at slow, about
4.3 sigma. The 48 mismatch seeds of the extracted core at tt, slow and fast all
regulate on the dc bench, which never steps the load (doc/verification.rst).

The NDB row was read with MDBK at 2.5 copies of MUX and MUXR at I0. MDBK is now
three copies, which raises the ratio by 3/2.5 to about 2.4, 2.2 and 2.4, and MUXI
and MUXR are three times larger, which narrows their terms of the spread. Neither
was read again.

Hand figures
------------

The loop crosses over at GM/CM, with GM MC1's 27 to 30 uS plus the spike paths
above their corner, and CM about 8.3 pF with MP's Cgd. The output pole sits at
gm(MP)/(CL (1 + CG/CM)), with CG about 0.6 pF. The first version crossed over at
0.20, 0.16 and 0.24 MHz at tt, slow and fast (0.1 mA, 200 pF, loop bench on its
schematic). gm1, gm(MP) and CG are from the core_op deck (run op), the last column
from the loop bench of run sch, both on the schematic.

.. list-table:: Unity-gain frequency and output pole
   :header-rows: 1

   * - Case
     - gm1 (uS)
     - GM/CM (MHz)
     - gm(MP) (mS)
     - output pole, 200 pF (MHz)
     - output pole, 20 pF (MHz)
     - loop bench, 200 pF: UGF (MHz), phase margin (deg)
   * - slow, 0.1 mA
     - 26.9
     - 0.52
     - 1.91
     - 1.41
     - 14.1
     - 0.42, 83.5
   * - fast, 0.1 mA
     - 30.2
     - 0.58
     - 1.61
     - 1.19
     - 11.9
     - 0.56, 73.0
   * - slow, 5 mA
     - 26.9
     - 0.52
     - 51
     - 38
     - 380
     - 0.41, 97.7
   * - fast, 5 mA
     - 30.2
     - 0.58
     - 49
     - 36
     - 360
     - 0.63, 97.3

With one pole at the output, 90 - atan(fu/p2) gives 70 and 64 degrees at slow and
fast with 200 pF. The loop bench reads more, 83.5 and 73.0 degrees, because the
spike paths add a zero near their RC corner. The crossover is 2.7 and 2.3 times the
first version's at slow and fast.

For the 0.1 to 5 mA step the gate must move from its light-load level by 0.24 V at
slow (VSG 0.93 to 1.18 V) and 0.34 V at fast (0.52 to 0.86 V, run op). With VOUT
falling about 0.1 V, the charge is CG dVG + CM (dVG - dVOUT), 1.4 pC at slow and
2.0 pC at fast, and it has to arrive within the 15 to 40 ns current edge, so the DN
stage peaks at 0.4 to 0.5 mA. On a copy of the mismatch_analog deck with the stage
currents saved (kept outside the project, netlist of commit 285d507) it peaks at
430 and 383 uA at slow and fast and delivers 3.0 and 3.1 pC in the first 0.5 us.
The release needs the same charge the other way. The UP stage peaks near 80 uA and
keeps pulling while VOUT stays high, so VG overshoots its light-load level and MP
switches off until VOUT is back.

.. list-table:: Ground current at tt, schematic (development deck iq_split, regulator without the sequencer)
   :header-rows: 1

   * - Block
     - 0.1 mA (uA)
     - 5 mA (uA)
   * - core (MP's current less the load and the bias block's draw from VOUT)
     - 19.7
     - 19.7
   * - bias generator, with its 2.4 uA from VOUT
     - 8.8
     - 8.8
   * - control-voltage amplifier, with the 4.5 I0 it sources into MC3 and MC3W
     - 7.5
     - 7.5
   * - sum
     - 36.0
     - 36.0

The figures are from runs iq01_fix and iq5_fix, on the netlist with MUXR at 3 I0.
The amplifier drew 5.5 uA before its tail went to 3 I0, and the core 17.3 uA before
MUXR did (runs iq01_sch and iq5_sch, commit dc661b7). In the core, MC1 and the
window replicas draw about 4.6 uA from VOUT, the gain stages about 7.8 uA at rest
with MUXR at I0 (MLD and MDB, MUXR and MUX), the UP and DN mirrors with the IDN
diode about 2.9 uA, MPR against its sink 1 uA and the window's comparison copies
about 0.6 uA (core_op operating points, read before the change). No current tracks
the load, so the figure is the same at 5 mA.

Bias generator
--------------

I0 = (VOUT - VSG(MB)) / RB, with MB an lvt pfet (well at VIN) and RB about
0.7 Mohm of res_high_po, so RB keeps 0.43 V at the slow corner. CB (3.2 pF) ties
MB's gate B to VOUT, so the copies hold their VSG through a spike. The generator
hands out currents, not voltages: IFIX, IUP, IC2 and IAMP are lvt pfet copies
from VIN, IDN an nfet copy to VSS. The mirror references live in the core beside
their copies.

A self-biased loop makes a trip current IT that does not depend on VOUT. IT times
RT (a copy of RB, so resistor corners cancel) equals the gate-voltage difference
of two nfets of unequal density, so IT moves only about 3% over VIN. A small trim
branch takes part of the loop's feed where the lvt threshold sits above the
nfet's (about 80 nA at slow and -40 C). The loop runs whenever BIAS_EN is high. It
also has a zero-current state, so a trickle of about 1/40 of the bias outputs,
taken from the pfet reference PD, kicks it. Because that trickle follows the bias
outputs, the zero state is not an operating point while any bias current flows.

IT sets a floor under the bias. A half copy of I0 is compared with a copy of IT,
and an nfet diode takes the difference IT - I0/2 when it is positive. Twice that
current is mirrored into the nfet reference MN0, so every output carries
max(I0, 2 IT). At rest I0/2 is larger than IT (2 IT is 0.54 to 0.89 of I0 over
the corners and crossings), the comparison node sits at VSS and the floor adds
nothing. When VOUT falls, for example after a falling line step, the outputs stop
at about 2 IT instead of following I0 down. With VOUT held at 0.85 V at the slow
corner they stay at 0.53 of their rest value, where I0 alone would be about a
fifth.

Start-up needs more than the floor, because IT is zero until its loop is kicked
and the core needs its full bias while VOUT ramps. A reference branch from VIN
(an lvt diode into a copy of RB) injects current into MN0 while the detector node
D is high. D compares the same half copy of I0 with IT and falls once I0 passes
2 IT. An inverter and a switch on D then latch it low until BIAS_EN falls, which
cuts the injection for good. While VOUT is still at 0 V the outputs are 1.4 to
1.8 times their rest value (floor plus injection), and they are never below 0.58
of it over the VOUT ramp at any corner or crossing.

While BIAS_EN is low, B is held at VSS and released at the enable edge. Left
floating, B was dragged to about -0.6 V through CB as VOUT discharged, and after
a second enable MB1 drained the injection into VOUT until RB recharged CB. BIAS_EN
low turns off the bias, the trip loop, the floor (its comparison node is held at
VSS and its pfet mirror at VIN), the start-up branch and the amplifier.

Control-voltage amplifier
-------------------------

A unity-gain buffer that holds VS3 at VREF. It is a single-stage OTA: an nmos pair
(6/2 um) on three times IAMP, two lvt pfet diode loads (12/4 um), and an lvt pfet
driver three times the load (36/4 um) that copies the X side into VS3. At balance
the driver sources the 4.5 I0 that MC3 and MC3W sink. VS3 is the only
high-impedance node, and 10 pF of MIM from VS3 to VSS sets the dominant pole there.
The lvt loads keep the pair's drains near 0.74 V, so the pair stays out of triode at
VIN 1.5 V.

X is a diode node, so it follows VIN through 1/gm of MLX and the driver's current
stays put on a supply step. The first amplifier was a two-stage Miller design (mirror
load, 2 pF and about 100 kohm from X to VS3). On a supply ramp X has to follow VIN to
keep the driver's VSG, so the Miller capacitor needs CC times the supply slope from
the first stage, 0.9 uA at 0.45 V/us. That is about the whole tail current, so the
pair slewed and VS3 rose with VIN by 97 mV at tt and 155 mV at slow during the 1 us
line step (line bench with the core's nodes saved, schematic, runs ls_L0 and lp0). The ratio of that current to the tail is set by the crossover alone
(CC/Itail = 1/(2 n UT 2 pi fc)), so no resizing of the Miller design helps at 1 MHz.

The price is DC gain and offset. The vset_loop bench on the schematic gives 38 to
46 dB against 70 to 74 dB before, with unity gain at 0.51 to 0.86 MHz and 74 to 83
degrees of phase margin (run fin_sch, commit dc661b7; 74.4 to 83.0 degrees on the
extracted core in the CI run of commit 65d94cc). Only the X side reaches VS3, so a ratio error between the driver's current
and the sinks reaches the input as about 2 n UT (73 mV in weak inversion, more at
85 C) times that error. Two terms dominate. The first is mismatch of MLX against
MDRV and of the tail against IAMP, which is why the tail runs at 3 I0 with a 3:1
driver instead of I0 with 9:1, so the diode and the tail's reference can be three
and four times larger in area at the same driver gate. The second is the driver's
VDS, which is VIN less 1.2 V, and L = 4 um halves it. VOUT moves by 3.3 to 4.5 mV
from VIN 1.5 to 1.95 V at 5 mA (line bench, schematic, run l9), against 1.3 mV at tt
with the Miller design (run lq_L0). The VOUT row allows 24 mV either side.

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
     - CORE_EN, START: VG released, detector held, low-side drive ramps VOUT
   * - 48
     - 4.95 us
     - START and HOLD fall: detector and high-side drive released
   * - 80
     - 8.15 us
     - READY, clock gate closed

While START is high the low-side window drive pulls VG down and VOUT ramps
through CM, as described under "Wake-up drive". The count releases the detector
hold. Power-down (CORE_EN low) pulls VG to VIN through
a pfet and discharges VOUT through an nfet and a res_high_po.

Core layout
-----------

The core is drawn on sky130A by layout/manrail_core.py with gdstk, and
``make layout`` writes build/gds/manrail_core.gds. The script reads the devices,
their sizes and nets from spice/manrail_core.spice, so the drawing carries the
netlist's connections, and it refuses to run when a device is missing from the
placement, placed twice or no longer in the netlist. The placement is a list of
rows, one line for each device or matched group.

Every device is a row of vertical fingers with its gate strap on the channel side
and its own well tap. Each source and drain strip, gate contact and tap rises on
a met1 stub into the wiring channel above its row, where the nets of the row share
met2 track levels wherever their spans do not overlap. A net that appears in more
than one channel, a port and every capacitor plate have a vertical met3 spine to
the right of the rows.

Both gain stages share the top row, because MUX and MDBK mirror the same diode
MUXR. The IFIX copies end at SGD on one side and the IDN copies begin at MUBK on
the other, so each stage keeps its inner nodes (DGD, NDB, NUB, SGD, UPX) on the
lowest tracks of its own stretch of the channel. CDG and CUX sit directly under
that row and their top plates rise on met4 into the channel above their pins, while
the row itself stays clear of every plate and runs on beneath the met3 spines.
Below it, the DN path shares the sense row with MC1, MC3, MWL, MWH and MC3W between
their dummies, the UP path shares a row with the window drive, and the bottom row
holds MP with its replica MPR, the release gates, the power-down switches and the
bias.

Each mirror sits beside its reference in the same orientation (MLD with MDB; MDBK,
MUXR and MUX; MUBK, MUXI, MDNR, MDN1, MWLP and MKP; MDN2 with MDN3; MUP2 with MUP3;
MFIXR with every IFIX copy), and every finger of the core runs in the same
direction. The res_high_po resistors are 0.35 um strips joined in met1 at
alternating ends, with a dummy strip on each side of every group. The MIM
capacitors have their bottom plates on the low-impedance side (VOUT for CM, VSNS for
the coupling capacitors).

The wiring of the gain stages' inner nodes is 7.5 fF on DGD, 11.3 fF on NDB and
16.0 fF on NUB (``signoff extract`` of commit d596ce4, capacitance only). Before
MUXR went to 3 I0 this wiring cost about 9 mV of undershoot at fast against the
schematic, mostly on NDB, which was not measured again. The core measures 224.6 x 109.2 um,
24,532 um\ :sup:`2` (0.025 mm\ :sup:`2`).

.. image:: img/layout_core.png
   :width: 100%

Changes since the reviewed plan
-------------------------------

- CM moved from VSNS to VOUT (review finding R13).
- The replica of MC1 ended the start-up boost (R14). Both are now replaced by
  the low-side window drive (R26, R27).
- Window replicas MWL and MWH with their own reference VSETW drive VG while VOUT
  is outside about 50 mV of its target (R26).
- The bias keeps a floor of twice the trip current under I0, and MB's gate is
  held at VSS while disabled (R25, R28).
- The UP stage's output mirror is pfet_01v8 (R19).
- MC1, MC3 and the window replicas are pfet_01v8_lvt in their own wells, because a
  pfet_01v8 needed 1.05 to 1.15 V of VSG at 1 uA and left no headroom for the
  sink under VSET.
- The class-B gain stages act on VG directly, beside the paper's spike paths,
  which now idle at half their references.
- Cascodes from IC2 equalise the VDS of every I0 sink.
- The sequencer has both polarities of each control and a HOLD register preset by EN.
- Second-version gate drive (review findings G1 to G5 and G6 onwards): gain stages
  that compare a copy of a fast signal with a copy of the opposite direction's
  coupled device, rest states by construction with 4-sigma margins, MC1 at
  2.5 I0, CM of 8 pF, and the output discharge released by a replica of MP.
- MUXR fed with 3 I0 and MDBK at three copies of MUX, so the light-load fall
  after the release no longer fires the DN stage into a limit cycle (M1).

Behavioural model
-----------------

model/manrail.va is a Verilog-A model of the core, compiled with OpenVAF by the
bench that uses it. It has four terminals (VIN, VOUT, VSS and the pass gate VG) and
is written as the core's equations. It uses no cross, timer, transition, idtmod or
absdelay.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Parameters
   * - pass device MP
     - alpha-power law with a smooth weak-inversion edge and DIBL,
       I = kp Veff^alpha (1 + lambda VSD) tanh(VSD / Vdsat)
     - kp, vth, nfactor, sigma, alpha, lambda, vdsat_gain, vdsat_min
   * - gate node
     - cg from VG to VIN, cm from VG to VOUT
     - cg, cm
   * - main loop and window drive
     - isat tanh(e / width), less two steps on the low side and plus one on the
       high side, each a tanh step of its own height, edge and spread, with
       e = VOUT - vset and a small conductance gvg on VG
     - vset, isat, width, ilow, elow, wlow, ideep, edeep, wdeep, ihigh, ehigh,
       whigh, vg_ref, gvg
   * - coupled nodes SGD, UPX and DNG
     - for the drop x of SGD, the rise u of UPX and the drop z of DNG, a capacitor
       from VOUT into a node pulled back by an exponential current,
       t dx/dt = -t dVOUT/dt + n (1 - exp(x / n)), with +t dVOUT/dt for the rise
     - tsgd, nsgd, tupx, nupx, tdng, ndng
   * - DN gain stage
     - MGD's copy exp(xl / nsgd), with xl the drop of SGD lagged by ldn, against
       MDBK's kdn exp(u / smux); the excess e = gdn (exp(xl / nsgd) - kdn exp(u / smux))
       is bounded as hdn (1 - exp(-e / hdn)) and drives an output mirror whose pole
       moves with its current, mdn dy/dt = (drive - y)(1 + y / ydn)
     - gdn, kdn, ldn, hdn, mdn, ydn, smux
   * - UP gain stage
     - MUX's copy exp(ul / smux), with ul the rise of UPX lagged by lup, against
       MUBK's kup exp(z / smubk), through the same bound and output mirror
     - gup, kup, lup, hup, mup, yup, smubk

Each coupled node is the circuit's own: CDG into the source of MGD, whose idle I0
grows as exp(x / n) and pulls the node back; CUX into UPX, held at the MUXR diode
through RUX; and CDN into DNG, held at the IDN diode through RDN. The time constant
is the coupling capacitance times the scale over the idle current, and the pull-back
is bounded on the side where the device runs out of its idle current, so each node
recovers quickly from its own direction's swing and slowly from the other. MGD's law
shares the SGD node's scale, because MGD's current is that node's pull-back. DNG
fits with a scale near 0.5 V at every corner, so it acts as the plain RC high-pass
that RDN and CDN make.

Each stage compares its sense copy with the other direction's coupled device, as the
core does. On a fall MDBK's current drops with UPX, so the DN stage fires at a
smaller slope than its rest ratio suggests, and on the rebound MDBK's current rises
and ends the pull. The UP stage mirrors this through MUBK and DNG. Every current
into VG is bounded (isat, the window heights, hdn and hup), so the gate slews no
faster than the fitted transistors allow, and the stages give no current while VOUT
stands still. Each state is an internal node of the model (sgd, upx, dng, lag_dn,
lag_up, mirror_dn and mirror_up). The model leaves out the stop of the UP stage by
RP, which acts only after MP is nearly off.

The parameters come from block runs of the core at the same corner, made by the
bench itself (manrail/model.py, decks in benches/model). The core is the one the
configuration simulates, which in sign-off is the extracted layout. The bias and the
control levels are those of core_step at the end of its wake-up (every pwl source of
benches/core_step.sp at its last value). Every fit is a bounded least-squares
search (scipy.optimize.least_squares), with times, currents and scales searched on
a log scale.

.. list-table::
   :header-rows: 1

   * - Block run
     - Fixture
     - Gives
   * - pass
     - VG swept from VIN down by 1.4 V and back in 20 us, at VOUT = 1.0, 1.2 and
       1.4 V, VSNS at 1.2 V
     - MP's current (mean of both passes), and VG at 0.1 and 5 mA
   * - drive
     - VG held at its 0.1 and its 5 mA level, VSNS swept 0.9 to 1.5 V and back in
       20 us, VOUT at 1.2 V, and an ac run at 10 MHz
     - gate current against VSNS, gvg, CG and CM
   * - boost
     - VG held at its 0.1 mA level, VSNS ramped at -25, -10, -5, -3, -2, -1, 1, 3,
       10 and 25 V/us for at most 50 ns and 150 mV, held, and returned, with SGD,
       UPX and DNG recorded
     - each coupled node's time constant and scale against its own level, then the
       stages' current (gate current less the fitted static drive) against VSNS
       from the fitted nodes, on a 0.25 ns grid with every state integrated exactly
       for a VSNS slope held over each step; each parameter has a range (for
       example the mirror's idle time constant 0.05 ns to 10 us), so that a stage
       that never fires still gives finite parameters

The sweeps are slow transients and not dc sweeps, because every dc point of this
fixture needed gmin stepping (166 s for the first pass sweep). Both passes of each
sweep are averaged, which cancels the capacitive currents. On the schematic at tt
the coupled nodes fit within 0.8, 2.6 and 4.2 mV rms (SGD, UPX, DNG), and the
stages' current within 6.3 uA rms, 11.4 uA in the 20 ns after each ramp edge.
