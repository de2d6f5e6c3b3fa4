manrail core_step_leg: core_step with the length of the switched leg as a parameter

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

* load leg of the tran bench: 200 pF, static 100 uA at tt, switched leg from 13 us.
* The wake-up overshoot takes about 1.6 us per e-fold to bleed off at 0.1 mA, so
* the step waits until VOUT is within a millivolt of its final level.
Cload vout 0 200p
XRstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=235
Vsense vout step_top 0
* core_step has 20 um, which draws less than 4.9 mA at slow and 85 C
.param leg_l=20
XRstep step_top step_mid sky130_fd_pr__res_generic_po w=5 l={leg_l}
XMstep step_mid step_gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.38 as=6.38 pd=86 ps=86
Vstep step_source 0 pwl(0 0 13u 0 13.1u {vdd})
Rstep step_source step_gate 1k

.control
set num_threads=1
save v(vout) i(vsense)
tran 2n 15u
write core_step.raw v(vout)

let v_settled = -1
let v_min = -1
let i_step = -1
meas tran v_settled avg v(vout) from=12.5u to=12.95u
meas tran v_min min v(vout) from=12.95u to=15u
meas tran i_step avg i(vsense) from=14.5u to=15u
if (v_settled lt 0) | (v_min lt 0) | (i_step lt 0)
  echo "ERROR: a measurement found no point"
  quit 1
end
* a core that never woke or a load leg that never switched would read a small undershoot
if abs(v_settled - 1.2) > 0.024
  echo "ERROR: VOUT is not within 2% of 1.2 V before the step"
  quit 1
end
if i_step < 4.9e-3
  echo "ERROR: the switched leg draws less than 4.9 mA"
  quit 1
end
let undershoot_mv = (v_settled-v_min)*1e3
let vout_v = v_settled
let i_step_ma = i_step*1e3
echo "undershoot_mv = $&undershoot_mv"
echo "vout_v = $&vout_v"
echo "i_step_ma = $&i_step_ma"
.endc
.end
