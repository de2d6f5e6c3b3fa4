* Manrail core: flipped voltage follower with direct voltage-spike detection

.subckt manrail_core VIN VSS VOUT VSNS VS3 IFIX IUP IDN IC2 CORE_EN CORE_EN_N HOLD HOLD_N START START_N

* pass device
* L = 0.18 um is the shortest length inside the 2.5 uA shutdown budget: at ff, 85 C,
* 1.95 V it leaks 0.16 nA/um (0.15 um leaks 29 nA/um), about 0.13 uA for 800 um.
* 800 um gives 5 mA at 1.5 V, ss, -40 C with VSG near 1.1 V (9.2 uA/um at VSG 1.2 V, VSD 0.3 V).
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=800 l=0.18 nf=80 ad=116 as=116 pd=1646 ps=1646

* Miller capacitor
* 12 pF MIM plus Cgd of MP gives 60 deg at 0.1 mA and 200 pF (tt), fu near 0.9 MHz
XCM VG VOUT sky130_fd_pr__cap_mim_m3_1 w=77 l=77

* common-gate sense and folding
* MC1 and MC3 are equal, drawn side by side in their own n-wells tied to their sources.
* The lvt device keeps VSET near 0.76 V, where pfet_01v8 would need about 1.05 V of VSG
* at 1 uA and leave no room for the sink under VSET. L = 4 um halves the offset from
* their unequal VSD (about 1 V against 0.44 V): 11 mV at L = 2 um, 5 mV at 4 um (tt).
XMC1 NA VSET VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=6 as=7 pd=86 ps=97
XMC3 VSET VSET VS3 VS3 sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=6 as=7 pd=86 ps=97
XMC2 VG IC2 NA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18

* MC2 gate bias
* The lower device runs in triode under the diode, so node A sits about 0.2 V above VSS
* and VG can swing down to about 0.35 V.
XMB2A IC2 IC2 NB2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMB2B NB2 IC2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.3 as=0.3 pd=2.6 ps=2.6

* fixed sinks from IFIX
XMFIXR IFIX IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XMFIX1 NA IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XMFIX3 VSET IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2

* UP path
* MUP1 carries twice the reference in weak inversion (0.06 uA/sq). The low density also
* keeps the reference near 0.5 V at slow, so the hold switch still closes at VIN 1.5 V.
* RUP and CUP put the corner near 300 kHz, below fu, and the settling doublet at about
* 2.7 us (RC times 1 + gm of the spike paths over gm of MC1).
XMUPR IUP IUP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.3 as=4.6 pd=17 ps=34
XRUP IUP UPG VSS sky130_fd_pr__res_high_po w=0.35 l=270
XSUP IUP HOLD UPG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XCUP UPG VSNS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XMUP1 UPD UPG VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.6 as=7 pd=37 ps=55
XMUP2 UPD UPD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.3 as=4.6 pd=17 ps=34
XMUP3 VG UPD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.3 as=4.6 pd=17 ps=34

* DN path
XMDNR IDN IDN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XRDN IDN DNG VSS sky130_fd_pr__res_high_po w=0.35 l=270
* lvt so the hold switch conducts with its channel near 0.85 V at slow
XSDN IDN HOLD_N DNG VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.6 as=0.6 pd=4.6 ps=4.6
XCDN DNG VSNS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XMDN1 DND DNG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.3 as=3.5 pd=19 ps=28
XMDN2 DND DND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XMDN3 NA DND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.2 as=2.3 pd=9 ps=18

* start-up boost
* The replica of MC1 hands the boost off once its current passes the half-I0 sink,
* which is about 25 mV below the target.
XMCR NR VSET VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=6 as=7 pd=86 ps=97
XMRS NR IFIX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMBP NBP IDN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9 ps=18
XSBP NBP START_N BG VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMKILL BG NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMBD BG BG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMBST NBST BG VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=7 pd=46 ps=56
XSBST VG START NBST VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6

* power-down
XSPG VG CORE_EN VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
XSPD VOUT CORE_EN_N NPD VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.5 as=2.9 pd=12 ps=24
XRPD NPD VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5

* estimated wire loads
CWVG VG VSS 50f
CWVOUT VOUT VSS 100f
CWVSNS VSNS VSS 20f
CWNA NA VSS 10f

.ends manrail_core
