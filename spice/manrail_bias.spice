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

* Copies of I0 from VOUT
XMB1 n0 b VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.2 as=1.2 pd=9 ps=9
* quarter copy for the start-up detector, 0.25 uA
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
* MN3 sinks I0/4 from D against MPC, which carries about 1/6 of the start-up reference.
* D falls, and the start-up ends, once the VOUT-derived I0 reaches about 0.73 of its final value.
XMN2 n2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 d n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN2 n2 BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w=1.2 sets the hand-over ratio above
XMPC d pr VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4 ad=0.35 as=0.35 pd=2.98 ps=2.98
* D is preset high while disabled, so the start-up is armed when BIAS_EN rises
XMED d BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Start-up reference from VIN
* RR copies RB and MPR is lvt like MB. VIN and VSG(MPR) move with the corner the same way as
* VOUT - VSG(MB), so the reference tracks I0 over tt, slow and fast. It does not track VIN at a
* fixed process: at slow and 1.95 V the hand-over threshold lies above I0 and the start-up stays on.
XMPR pr pr VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.2 as=1.2 pd=9 ps=9
XRR1 pr rr1 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po w=0.35 l=143
XRR4 rr3 rrbot VSS sky130_fd_pr__res_high_po w=0.35 l=143
* D cuts the reference once I0 is up. This is regenerative and latches until BIAS_EN falls.
XMSD rrbot d rrsw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSE rrsw BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEPR pr BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Injection into MN0
* 1:1 with MPR, 1.1 to 1.9 uA, so every output starts above 1.5 times its final value
XMPI n0 pr VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.2 as=1.2 pd=9 ps=9

* Output nets to the core and vset, estimated wire loads
CWFIX IFIX VSS 20f
CWUP IUP VSS 20f
CWDN IDN VSS 20f
CWC2 IC2 VSS 20f
CWAMP IAMP VSS 20f

.ends manrail_bias
