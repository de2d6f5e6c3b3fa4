* Manrail core: flipped voltage follower with direct voltage-spike detection

.subckt manrail_core VIN VSS VOUT VSNS VS3 IFIX IUP IDN IC2 CORE_EN CORE_EN_N HOLD HOLD_N START START_N

* pass device
* L = 0.18 um is the shortest length inside the 2.5 uA shutdown budget: at ff, 85 C,
* 1.95 V it leaks 0.16 nA/um (0.15 um leaks 29 nA/um), about 0.13 uA for 800 um.
* 800 um gives 5 mA at 1.5 V, ss, -40 C with VSG near 1.1 V (9.2 uA/um at VSG 1.2 V, VSD 0.3 V).
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=800 l=0.18 nf=80 ad=116 as=116 pd=1646 ps=1646

* Miller capacitor
* 8 pF MIM plus Cgd of MP. With 12 pF the gain stages had to move half as much
* charge again for the same gate swing, and the loop crossed over lower.
XCM VG VOUT sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* common-gate sense and folding
* MC1, MC3 and the window replicas MWL and MWH are equal, drawn side by side in their
* own n-wells tied to their sources. The lvt device keeps VSET near 0.7 V, where
* pfet_01v8 would need about 1.05 V of VSG. L = 4 um keeps the offset from their
* unequal VSD near 2 mV (gds/ID 0.05/V). MC1 and MC3 run at 2.5 I0 (0.13 uA/um,
* gm/ID 11/V at tt, about 27 uS), 2.5 times the window replicas. At 40 um the gate
* charge dragged VSET along with VOUT after each step and the release rang.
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
* MFIX1 and MFIX3 are two and a half reference units each, for MC1 and MC3 at 2.5 I0.
XMFIXC IFIX IC2 NFIXR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMFIXR NFIXR IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XMFIX1 NA IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.7 as=1.7 pd=13 ps=13
XMFIX3C VSET IC2 NFIX3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=12 ps=24
XMFIX3 NFIX3 IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.7 as=1.7 pd=13 ps=13

* UP path
* MUP1 runs at half the IUP reference in weak inversion (gm/ID near 23/V at tt), and
* MUP3 puts half of that into VG. Both paths idle at a quarter of I0 into VG and node
* A, so their mismatch moves VOUT by at most about 5 mV at 4 sigma.
* MUPR and MUP1 are 2 um long, because at 0.5 um the UP and DN idle currents differed
* by up to 160 nA under mismatch, all of it taken from MC1. RUP and RDN are about
* 85 kohm, so the RC corners sit near 1 MHz and the tail they leave is short.
XMUPR IUP IUP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.3 as=4.6 pd=17 ps=34
XRUP IUP UPG VSS sky130_fd_pr__res_high_po w=0.35 l=90
XSUP IUP HOLD UPG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.6 as=0.6 pd=4.6 ps=4.6
XCUP UPG VSNS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XMUP1 UPD UPG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMUP2 UPD UPD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.3 as=4.6 pd=17 ps=34
XMUP3 VG UPD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.3 as=2.3 pd=17 ps=17
* The UP and DN mirrors are shut while the low-side window drive pulls hard during
* START. CUP and CDN push the ramp's displacement current into the reference diodes
* even with HOLD high, which ran the UP path at twice its idle current at slow.
XSUPM UPD BGN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.3 as=0.3 pd=2.6 ps=2.6

* DN path
* MDN1 copies the IDN reference 1:1, 8 um wide so that the pair's mismatch stays near
* 5 mV, and MDN3 takes a quarter of it from node A. The cascode on MDN2 copies the
* VDS of MDN3.
* DNG also drives the UP stage's comparison source MUBK.
XMDNR IDN IDN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XRDN IDN DNG VSS sky130_fd_pr__res_high_po w=0.35 l=90
* lvt so the hold switch conducts with its channel near 0.85 V at slow. Off, its gate
* sits at VIN, 0.45 V beyond its source.
XSDN IDN HOLD_N DNG VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.6 as=0.6 pd=4.6 ps=4.6
XCDN DNG VSNS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XMDN1 DND DNG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMDN2C DND IC2 NDN2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.3 as=3.5 pd=19 ps=28
XMDN2 NDN2 DND VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.3 as=3.5 pd=19 ps=28
XMDN3 NA DND VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XSDNM DND BG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.3 as=0.3 pd=2.6 ps=2.6

* window drive
* Two more replicas of MC1 at I0 compare VOUT with its target outside the spike
* detectors' high-pass window. Each is off at rest, with 50 to 70 mV of dead zone on
* its side, so the small-signal loop does not see them.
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
* Node L gets 0.375 I0 from an IDN copy and loses MWL's current. MLL carries the
* deficit once VOUT is about 70 mV low, and MLS sinks 32 times that from VG, up to
* 12 I0 with MWL off. MWLP at 0.5 I0 left 1.5 of the 4-sigma margin once its drain
* sat at VIN against MDNR's 0.45 V. The copies are built of 1 um fingers like their
* diodes, because a 0.5 um nfet has a visibly higher threshold. This also ramps VOUT
* during START and tapers off over the last 70 to 150 mV. MLL and MLS are short to
* keep node L small, because only the deficit charges it from ground.
XMWLD NWL NWL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XMWLM NL NWL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XMWLP NL IDN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.9 as=0.9 pd=6.6 ps=6.6
XMLL NL NL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMLS VG NL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=32 ad=4.6 as=4.9 pd=41 ps=43
XSLO NL CORE_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.3 as=0.3 pd=2.6 ps=2.6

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
* with its gate at VIN. Held off while HOLD is high, like the gain stages, and while
* MP is nearly off (RP low).
XMWHS NH IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.3 as=3.5 pd=19 ps=28
XMHD NH NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMHN NP NH NHL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMHL NHL IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.3 as=3.5 pd=19 ps=28
XMHP NP NP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMHS VG NP VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=0.6 as=0.9 pd=5.2 ps=7.8
XSHI NH HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.3 as=0.3 pd=2.6 ps=2.6
XSHK NP RP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.3 as=0.3 pd=2.6 ps=2.6

* power-down
XSPG VG CORE_EN VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.6 as=0.6 pd=4.6 ps=4.6
XSPD VOUT PDG NPD VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=2 ad=1.5 as=2.9 pd=12 ps=24
XRPD NPD VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5

* MP conduction sense
* MPR is 1/25 of MP and meets I0, so RP is high once MP carries about 25 uA, a
* quarter of the light load. RP releases the output discharge during START and
* stops the UP drive once MP is nearly off.
XMPR RP VG VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=0.18 nf=4 ad=4.6 as=6.9 pd=38 ps=57
XMRPK RP IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2

* discharge release
* The output discharge stays on through START until MP conducts, so the gate's first
* swing through CM lands in the discharge and not on a floating VOUT.
* PDG = not (CORE_EN and (START_N or RP)).
XPG1 PDG CORE_EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XPG2 PDG START_N NPG VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XPG3 NPG RP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XNG1 PDG CORE_EN NNG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XNG2 NNG START_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XNG3 NNG RP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* gain stages
* Each stage compares a copy of a fast signal with a current about twice its rest
* value, so its comparison node sits at a rail at rest and
* the output into VG is off. The comparison current is itself a copy of the other
* direction's coupled device, so it collapses while VOUT moves the stage's way and
* grows as soon as VOUT turns, which ends the pull within a few nanoseconds. The ratios
* include the drain-voltage difference of each copy against its diode, and keep at
* least 4 sigma of the pairs' mismatch (Manrail design, section "Rest states").

* DN gain stage
* CDG drives the source of the common-gate MGD, so its current follows the slope of
* VSNS from the first nanosecond. MLD and MDB are large enough to match (4.7 mV for
* the pair, sigma). MDB runs 1.3 times its share at rest, because its drain sits
* near VSS.
XSGD SGD IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XMGD DGD VIN SGD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XCDG SGD VSNS sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XMLD DGD DGD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMDB NDB DGD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.3 as=3.5 pd=19 ps=28
* three copies of MUX, 1.2 times the 2.5 copies that held twice MDB's current
XMDBK NDB UPX VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=2.9 as=3.5 pd=23 ps=28
XMDBD NDB NDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMDBS VG NDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.4 pd=24 ps=35
XSDB NDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.3 as=0.3 pd=2.6 ps=2.6

* UP gain stage
* UPX is coupled to VSNS through CUX and held at the MUXR diode level through RUX.
* MUXR's 1/gm adds to RUX, so the high-pass is about 0.1 us, and MUX rises with the
* spike itself. MUX idles at 2 I0 from MUXR's 3 I0.
* MUXR runs at 3 I0 because CUX passes about 2 uA on the 0.5 V/us fall after the
* release. At I0 that starved the diode, UPX sagged, MDBK let go and the DN stage
* fired on the fall, which under mismatch became an UP and DN limit cycle.
XMUXI NUXR IDN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=1.2 as=2.3 pd=9 ps=18
XMUXR NUXR NUXR VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=1.2 as=1.2 pd=8.6 ps=8.6
XRUX NUXR UPX VSS sky130_fd_pr__res_high_po w=0.35 l=10.6
XCUX UPX VSNS sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XMUX NUB UPX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9 ps=18
* five copies of MDN1, about twice MUX's current near the trip level
XMUBK NUB DNG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=5.8 as=6.4 pd=46 ps=51
XMUBD NUB NUB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMUBS VG NUB VIN VIN sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=3 ad=1.7 as=2.3 pd=14 ps=19
XSUB NUB HOLD_N VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.3 as=0.3 pd=2.6 ps=2.6
* UP stage and high side stopped once MP is nearly off
* After the release VG went 0.3 V past its light-load level without this, and about
* 0.18 V with it, because RP falls only late in the UP burst. The gate coming back
* from there still lifts VOUT a second time (release_rebound in the pending list).
XSUK NUB RP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.3 as=0.3 pd=2.6 ps=2.6
XSUX NUXR HOLD UPX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.3 as=0.3 pd=2.6 ps=2.6

.ends manrail_core
