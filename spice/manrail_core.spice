* Manrail core: flipped voltage follower with direct voltage-spike detection

.subckt manrail_core VIN VSS VOUT VSNS VS3 IFIX IUP IDN IC2 CORE_EN CORE_EN_N HOLD HOLD_N START START_N

* pass device
* L = 0.18 um is the shortest length inside the 2.5 uA shutdown budget: at ff, 85 C,
* 1.95 V it leaks 0.16 nA/um (0.15 um leaks 29 nA/um), about 0.13 uA for 800 um.
* 800 um gives 5 mA at 1.5 V, ss, -40 C with VSG near 1.1 V (9.2 uA/um at VSG 1.2 V, VSD 0.3 V).
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=800 l=0.18 nf=80 ad=116 as=116 pd=1646 ps=1646

* Miller capacitor
* 12 pF MIM plus Cgd of MP. Smaller values cut the overshoot but lose more on the
* undershoot, because VG following VOUT through CM is what first turns MP on.
XCM VG VOUT sky130_fd_pr__cap_mim_m3_1 w=77 l=77

* common-gate sense and folding
* MC1, MC3 and the window replicas MWL and MWH are equal, drawn side by side in their
* own n-wells tied to their sources. The lvt device keeps VSET near 0.76 V, where pfet_01v8 would need
* about 1.05 V of VSG at 1 uA. L = 4 um keeps the offset from their unequal VSD near
* 2 mV (gds/ID 0.057/V at tt). W = 20 um (0.05 uA/um, gm/ID 14.1/V at tt) keeps the
* gate charge small, because VOUT drags VSET through the gate capacitance of MC1
* during the wake-up ramp.
XMC1 NA VSET VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=23 ps=46
XMC3 VSET VSET VS3 VS3 sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=23 ps=46
XMC2 VG IC2 NA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18

* MC2 gate bias
* The lower device runs in triode under the diode, so node A sits about 0.2 V above VSS
* and VG can swing down to about 0.35 V.
XMB2A IC2 IC2 NB2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMB2B NB2 IC2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.3 as=0.3 pd=2.6 ps=2.6

* fixed sinks from IFIX
* The cascodes on the reference and on the VSET sink, biased from IC2 like MC2, give
* all three sinks the VDS of node A, about 0.23 V (gds/ID 0.12/V at L = 2 um, tt).
* 8/4 um would halve their mismatch (up to 80 nA, 6 mV on VOUT, at fast), but it
* cost 10 mV of undershoot at slow.
XMFIXC IFIX IC2 NFIXR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMFIXR NFIXR IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XMFIX1 NA IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XMFIX3C VSET IC2 NFIX3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMFIX3 NFIX3 IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2

* UP path
* MUP1 runs at half the IUP reference in weak inversion (gm/ID near 23/V at tt).
* MUPR and MUP1 are 2 um long, because at 0.5 um the UP and DN idle currents differed
* by up to 160 nA under mismatch, all of it taken from MC1. The large-signal boost comes from the gain stages below, so these paths idle low
* and RUP and RDN are short (about 85 kohm) to shorten the settling tail that the
* coupled gates leave behind.
XMUPR IUP IUP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.3 as=4.6 pd=17 ps=34
XRUP IUP UPG VSS sky130_fd_pr__res_high_po w=0.35 l=90
XSUP IUP HOLD UPG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XCUP UPG VSNS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XMUP1 UPD UPG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMUP2 UPD UPD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.3 as=4.6 pd=17 ps=34
XMUP3 VG UPD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.3 as=4.6 pd=17 ps=34
* The UP and DN mirrors are shut while the low-side window drive pulls hard during
* START. CUP and CDN push the ramp's displacement current into the reference diodes
* even with HOLD high, which ran the UP path at twice its idle current at slow.
XSUPM UPD BGN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* DN path
* MDN1 runs at half the IDN reference. The cascode on MDN2 copies the VDS of MDN3 at node A.
XMDNR IDN IDN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XRDN IDN DNG VSS sky130_fd_pr__res_high_po w=0.35 l=90
* lvt so the hold switch conducts with its channel near 0.85 V at slow
XSDN IDN HOLD_N DNG VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.6 as=0.6 pd=4.6 ps=4.6
XCDN DNG VSNS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XMDN1 DND DNG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMDN2C DND IC2 NDN2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMDN2 NDN2 DND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMDN3 NA DND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XSDNM DND BG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* window drive
* Two more replicas of MC1 compare VOUT with its target outside the spike detectors'
* high-pass window. Each is off at rest, with about 50 mV of dead zone on its side,
* so the small-signal loop does not see them.
XMWL NWL VSETW VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=23 ps=46
XMWH NH VSETW VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=23 ps=46

* window reference
* The replicas drag their gate through about 1 pF, mostly to their wells at VSNS, and
* a diode sunk by I0 pulls it back only at I0/C. On VSET, next to MC1, that carried
* VSET along with VOUT through a 1 us line step, so the replicas saw no error. They
* get their own VSETW from a double MC3 at twice the current, which has the same VSG
* and slews at 2 I0 against their gates alone.
XMC3W VSETW VSETW VS3 VS3 sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=46 ps=69
XMFIXWC VSETW IC2 NFIXW VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMFIXW NFIXW IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.3 as=3.5 pd=19 ps=28

* low side
* Node L gets half of I0 from an IDN copy and loses MWL's current. MLL carries the
* deficit once VOUT is about 50 mV low, and MLS sinks 24 times that from VG, up to
* 12 I0 with MWL off. The copies are built of 1 um fingers like their diodes,
* because a 0.5 um nfet has a visibly higher threshold. This also ramps VOUT during START and tapers off over the last
* 50 to 150 mV. MLL and MLS are short to keep node L near 60 fF, because only the
* deficit charges it from ground.
XMWLD NWL NWL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XMWLM NL NWL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XMWLP NL IDN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMLL NL NL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMLS VG NL VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=24 ad=3.5 as=3.8 pd=31 ps=33
XSLO NL CORE_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* mirror shut during START
* K falls once MLL carries more than 0.125 I0, a quarter of its full current, and is
* held high outside START. BG = not K shuts the UP and DN mirrors.
XMKP NKS IDN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XSKS NK START_N NKS VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMKN NK NL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.3 as=0.3 pd=2.6 ps=2.6
XSKP NK START VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMKIP BG NK VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMKIN BG NK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMBGP BGN BG VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMBGN BGN BG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* high side
* MWH meets a sink of 2 I0 at node H, so MHD carries the excess once VOUT is about
* 50 mV high. MHN copies it into the pfet diode MHP through MHL, which caps it at
* 2 I0, and MHS puts four times that into VG. Uncapped and 16 times, the excess grew
* exponentially with the overshoot, lifted VG to VIN after the 5 to 0.1 mA step, and
* the DN stage fired on the following fall, a 100 mV limit cycle for 3 us at fast.
* MHP and MHS are pfet_01v8, not lvt, because an lvt output leaks into VG at fast even
* with its gate at VIN. Held off while HOLD is high, like the gain stages.
XMWHS NH IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.3 as=3.5 pd=19 ps=28
XMHD NH NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMHN NP NH NHL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMHL NHL IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.3 as=3.5 pd=19 ps=28
XMHP NP NP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMHS VG NP VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=0.6 as=0.9 pd=5.2 ps=7.8
XSHI NH HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* power-down
XSPG VG CORE_EN VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XSPD VOUT CORE_EN_N NPD VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.5 as=2.9 pd=12 ps=24
XRPD NPD VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5

* spike gain stages
* Class-B boosts for large spikes. CDG (CUG) drives the source of the common-gate
* device MGD (MGU), whose load is a diode with a source resistor. The resistor makes
* the load voltage grow faster than the log of the current, so MDB (MUB) goes from a
* fraction of a microamp to tens of microamps within a few tens of mV of spike, and
* MDBS (MUBS) copies that 18x (10.7x) straight into VG. CUG is 1 pF (high-pass near
* 36 ns).
*
* The 0.5 V/us fall of VOUT at 0.1 mA after an overshoot reaches the DN stage as about
* 1 uA through CDG, which stays below its trigger with 200 pF. With 20 pF the fall is
* ten times faster and fires the DN stage once more, which costs a second bounce but
* no limit cycle.
*
* A stage keeps pulling VG until its sense node recovers, a few ns after VOUT has
* turned, and MP then overshoots the load and fires the opposite stage. Both stages
* are therefore sized for the charge MP needs rather than for speed: small load
* diodes and output mirrors for fast turn-off, and on the DN side a clamp diode that
* caps the drive at fast and high VIN. With 24x and 16x outputs and 16 um loads the
* two stages rang on the 0.1 to 5 mA step, 140 mV above the light-load level at tt.

* DN gain stage
XSGD SGD IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMGD DGD VIN SGD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18
* I*R near 40 mV at idle. 80 mV gave the DN stage a hair trigger on the 0.5 V/us
* light-load fall after an overshoot.
XRSD VIN NLD VSS sky130_fd_pr__res_high_po w=0.35 l=80
* Small load, so DGD recovers within a few ns after VOUT turns. With 16 um and the
* 160 kohm resistor its time constant was roughly 13 ns.
XMLD DGD DGD NLD VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.6 as=0.6 pd=4.6 ps=4.6
* drive clamp
* pfet_01v8 carries about 0.001 uA/um at VSG 0.3 V (tt, L = 0.15 um), so it is idle at
* rest. During a spike it holds VIN - DGD below about 0.75 V at tt and 0.5 V at fast,
* where MDB (lvt) runs near 10 uA/um, so the DN drive no longer grows with VIN.
XMLC DGD DGD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XCDG SGD VSNS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XSDG DGD HOLD_N VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMDB NDB DGD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMDBD NDB NDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMDBS VG NDB VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.2 as=7.8 pd=37 ps=56

* DN idle cancellation
* A static replica of the stage sinks twice the idle current of MDBR at NDB, so MDBS is
* off at rest at every corner with nominal devices. MDB's drain sits near VSS and MDBR's
* at the diode level, so MDB runs about 1.3 times MDBR, and under mismatch some seeds
* come within the 2 times margin (the mismatch runaway in the failure records). A fixed
* sink cannot do this, because MDB at L = 0.35 um has gds/ID near 1.3/V and 0.03 uA/um
* at VGS = 0 V at fast.
XSGDR SGDR IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMGDR DGDR VIN SGDR VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XRSDR VIN NLDR VSS sky130_fd_pr__res_high_po w=0.35 l=80
XMLDR DGDR DGDR NLDR VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMLCR DGDR DGDR VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMDBR NDBR DGDR VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMDRD NDBR NDBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMDBE NDB NDBR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* UP gain stage
* 1 uA here (twice the DN stage) speeds up the load node, 158 to 140 mV of overshoot at tt.
XSGU SGU IDN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMGU DGU VSS SGU SGU sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XRSU NLU VSS VSS sky130_fd_pr__res_high_po w=0.35 l=81
XMLU DGU DGU NLU VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XCUG SGU VSNS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XSUG DGU HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
* MUB stays at 2/1 um. At 3/1 um the drawn stage overshot less (140.9 against 155.3 mV
* at fast, core alone) but rang after the release at tt, driving the DN stage.
XMUB NUB DGU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
* MUBD and MUBS are pfet_01v8. As lvt parts (VTH near 0.27 V at fast) MUBS leaked 40
* to 100 nA into VG even with its gate at VIN, which MC1's 15 uS turned into about
* -6 mV on VOUT. MUBS is 16 um (10.7 times) to win back the drive of the lvt part.
XMUBD NUB NUB VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.75 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMUBS VG NUB VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=0.75 nf=2 ad=2.3 as=4.6 pd=17 ps=34

* UP idle cancellation
* MUBE sources twice the replica's current, so NUB sits within a few tens of mV of
* VIN. With MUB and MUBR at 1/0.5 um, one mismatch seed in 16 at fast let MUB outrun
* that, NUB fell to the diode level and MUBS put 0.48 uA into VG (VOUT 1.157 V), so
* both are now 2/1 um. Four times the replica current held NUB too, but cost 23 mV of
* overshoot at fast.
XSGUR SGUR IDN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMGUR DGUR VSS SGUR SGUR sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XRSUR NLUR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=81
XMLUR DGUR DGUR NLUR VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMUBR NUBR DGUR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMURD NUBR NUBR VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMUBE NUB NUBR VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.3 as=3.5 pd=19 ps=28

.ends manrail_core
