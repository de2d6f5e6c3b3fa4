manrail core_steps: core alone, wake-up, 0.1 to 5 mA and back into {cload} (development deck)

.param cload=200p edge=100n

* supplies
Vin vin 0 {vdd}
Vs3 vs3_source 0 1.2
XRs3 vs3_source vs3 sky130_fd_pr__res_generic_po w=2 l=4

* bias: one 1 uA reference into kit mirrors, on from 0.3 us
Iref pref 0 pwl(0 0 0.3u 0 0.31u 1u)
XPREF pref pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFIX ifix pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUP iup pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 ic2 pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDN nref pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDN idn nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sequencer levels through 1 kohm with 1 ns edges
Vcoreen coreen_s 0 pwl(0 0 1u 0 1.001u {vdd})
Vcoreenn coreenn_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vhold hold_s 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
Vholdn holdn_s 0 pwl(0 0 5u 0 5.001u {vdd})
Vstart start_s 0 pwl(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0)
Vstartn startn_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
Rcoreen coreen_s coreen 1k
Rcoreenn coreenn_s coreenn 1k
Rhold hold_s hold 1k
Rholdn holdn_s holdn 1k
Rstart start_s start 1k
Rstartn startn_s startn 1k

xcore vin 0 vout vout vs3 ifix iup idn ic2 coreen coreenn hold holdn start startn manrail_core

* load leg of the tran bench, switched on at 13 us and off at 19 us
Cload vout 0 {cload}
XRstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=235
Vsense vout step_top 0
XRstep step_top step_mid sky130_fd_pr__res_generic_po w=5 l=20
XMstep step_mid step_gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.38 as=6.38 pd=86 ps=86
Vstep step_source 0 pwl(0 0 13u 0 {13u+edge} {vdd} 19u {vdd} {19u+edge} 0)
Rstep step_source step_gate 1k

.control
set num_threads=1
save v(vout) v(xcore.vg) i(vsense) i(vin) v(en) v(ready)
tran 2n 25u
write core_steps.raw v(vout) v(xcore.vg) i(vsense) i(vin)
.endc
.end
