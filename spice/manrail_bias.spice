* manrail_bias: VOUT-referred bias currents with current-based start-up

.subckt manrail_bias VIN VSS VOUT BIAS_EN BIAS_EN_N IFIX IUP IDN IC2 IAMP

* I0 = (VOUT - VSG(MB)) / RB
* The wells of MB, MB1 and MB2 sit at VIN. At VOUT, the drains of MB1 and MB2 would forward-bias
* into the well while VOUT is still below VGS(MN0), clamping the start-up.
* MB lvt and wide: VSG 0.77 V at slow with its well at VIN (simulated), so RB keeps 0.43 V
XMB b b VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.2 as=1.2 pd=9 ps=9
* RB 4 x 143 um of 0.35 um high_po, about 0.7 Mohm, sets I0 = 1 uA at tt
XRB1 b rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRB4 rb3 rbot VSS sky130_fd_pr__res_high_po w=0.35 l=143
XMEB rbot BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VSG hold through a VOUT spike
* CB ties B to VOUT, so the copies keep their VSG for CB/gm(MB), about 200 ns at 1 uA
XCB b VOUT sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* B held at VSS while BIAS_EN is low, released at the enable edge. Left floating, CB drags
* B to -0.6 V as VOUT discharges, and after a second enable MB1 then drains the injection
* into VOUT until RB recharges CB, about 1.5 us.
XMBR b BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Copies of I0 from VOUT
XMB1 n0 b VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.2 as=1.2 pd=9 ps=9
* half copy for the start-up detector, 0.47 uA at tt (simulated)
XMB2 n2 b VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet reference and IDN
* l=4 for output resistance, because IDN moves with VIN while MN0 stays at 0.6 V
XMN0 n0 n0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNDN IDN n0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 pd n0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEN0 n0 BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet reference and sourced outputs
* lvt, so MN4 keeps 0.7 V at 1.5 V and slow (pfet_01v8 would need 1.37 V of VSG there).
* l=4 for output resistance, w=4 to keep the PD node fast enough to settle within 1 us of BIAS_EN.
XMPD pd pd VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFIX IFIX pd VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPUP IUP pd VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 IC2 pd VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPAMP IAMP pd VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEPD pd BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start-up detector
* MN3 sinks I0/2 from D against MPC, a copy of the trip reference IT (0.28 uA at tt).
* D falls, and the start-up ends, once I0 reaches 0.54 to 0.89 of its final value.
* The trip reference keeps running after that, so DN and MDL latch D low until BIAS_EN falls.
* MDIP is long to put the inverter threshold near 0.5 V, well below the dip that the
* enable edge couples onto D.
XMN2 n2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 d n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN2 n2 BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC d pt VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* D is preset high while disabled, so the start-up is armed when BIAS_EN rises
XMED d BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDIP dn d VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDIN dn d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDL d dn dl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDLE dl BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* I0 floor
* MNF carries IT - I0/2 when that is positive, and twice that is added into MN0, so the
* outputs never fall below about 2 IT while VOUT is low. At rest I0/2 exceeds IT, F sits at
* VSS and the floor adds nothing. MEF and MEG hold it off while disabled.
XMPF f pt VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3F f n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF f f VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNFC1 g f VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNFC2 g f VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPFD g g VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPFC n0 g VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEF f BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEG g BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Trip reference IT
* Self-biased loop with IT*RT = VGS(MNT1) - VGS(MNT2), so IT moves only 3% over the VIN range.
* RT copies RB, so IT tracks I0 over the resistor corner.
* nfet_01v8_tt l=4: MNT1 at 0.3 uA/um needs VGS 0.63 V (gm/ID 17), MNT2 at 1/40 of that density
* 0.47 V (gm/ID 24), which leaves about 0.16 V on RT.
XMPT pt pt VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPW ta pt VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT1 ta ta ts VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT2 pt ta rt VSS sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRT1 rt rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRT2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRT3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRT4 rt3 ts VSS sky130_fd_pr__res_high_po w=0.35 l=143
* The loop also rests at zero current, so a trickle from the pfet reference kicks it, about
* 1/40 of the bias outputs. It comes from PD rather than the start-up reference, so the zero
* state has no operating point once the start-up is cut.
XMPS ta pd VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Runs until BIAS_EN falls, for the floor. Without MSTE the loop would stay up while disabled.
XMSTE ts BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Slow-corner trim of IT
* IT alone is nearly PTAT and lies too high against I0 where the lvt pfet threshold is high.
* MNG steals part of the feed of MNT1 once VSG of the lvt diode MPG exceeds the nfet threshold.
* The gm/ID tables give lvt pfet against nfet thresholds of 0.45/0.54 V at tt, 0.67/0.62 V at
* slow and 0.25/0.46 V at fast (l=4), so MNG takes about 80 nA at slow and -40 C and under 10 nA
* elsewhere. The steal grows exponentially with that difference, so MPG is kept wide: with
* w=1 the loop collapsed at slow.
XMPV v pt VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG VSS VSS v v sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNG ta v ts VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Start-up reference from VIN
* It feeds the injection and the kick of the trip loop, and it does not set the trip point,
* because (VIN - VSG(MPR))/RR grows by up to 1.6 times over the VIN range.
XMPR pr pr VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.2 as=1.2 pd=9 ps=9
XRR1 pr rr1 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRR4 rr3 rrbot VSS sky130_fd_pr__res_high_po w=0.35 l=143
* D cuts the start-up reference once I0 is up. The switch sits at the ground end, where D
* holds its drain at 0 V while disabled, so the enable edge does not pull D down.
XMSE rrbot BIAS_EN rrsw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD rrsw d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEPR pr BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Injection into MN0
* 1:1 with MPR, 0.77 to 1.9 uA. At fast and 1.5 V that is only 0.51 of the final outputs.
XMPI n0 pr VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.2 as=1.2 pd=9 ps=9

* Output nets to the core and vset, estimated wire loads
CWFIX IFIX VSS 20f
CWUP IUP VSS 20f
CWDN IDN VSS 20f
CWC2 IC2 VSS 20f
CWAMP IAMP VSS 20f

.ends manrail_bias
