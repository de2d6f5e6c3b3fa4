manrail release: 0.1 to 5 mA and back from the sequencer's settled levels, regulator without the sequencer, for mismatch draws
.include ../spice/manrail.spice

* settled sequencer levels, started from the operating point
Vin vin 0 {vdd}
Vhigh high_source 0 {vdd}
Rbias high_source bias_en 1k
Rcore high_source core_en 1k
Rhold_n high_source hold_n 1k
Rstart_n high_source start_n 1k
Rbias_n bias_en_n 0 1k
Rcore_n core_en_n 0 1k
Rhold hold 0 1k
Rstart start 0 1k

Vref vref_source 0 1.2
Rref vref_source vref 10k

* probe=1 saves the gate-drive nodes of the core
.param probe=0
.csparam probe_on={probe}
* leg_l sets the switched leg's length (20 um draws 5.4 mA or more at tt) and
* tmax the largest time step
.param leg_l=20
.param tmax=2n
.csparam tmax_s={tmax}

x1 vin 0 vout vout vref vs3 vs3 bias_en bias_en_n core_en core_en_n hold hold_n start start_n manrail_analog

* load leg of the tran bench, 100 ns gate edges at 1 and 9 us
Cload vout 0 200p
XRstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=235
Vsense vout step_top 0
XRstep step_top step_mid sky130_fd_pr__res_generic_po w=5 l={leg_l}
XMstep step_mid step_gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.38 as=6.38 pd=86 ps=86
Vstep step_source 0 pwl(0 0 1u 0 1.1u {vdd} 9u {vdd} 9.1u 0)
Rstep step_source step_gate 1k

.option method=gear
.control
set num_threads=1
save v(vout) i(vsense) i(vin)
if probe_on = 1
  save v(x1.xcore.vg) v(x1.xcore.ndb) v(x1.xcore.dgd) v(x1.xcore.sgd) v(x1.xcore.upx) v(x1.xcore.nub) v(x1.xcore.dng) v(x1.xcore.rp) v(x1.xcore.nl) v(x1.xcore.nh) v(x1.xcore.na)
end
tran 2n 17u 0 $&tmax_s
if probe_on = 1
  write release.raw v(vout) i(vsense) i(vin) v(x1.xcore.vg) v(x1.xcore.ndb) v(x1.xcore.dgd) v(x1.xcore.sgd) v(x1.xcore.upx) v(x1.xcore.nub) v(x1.xcore.dng) v(x1.xcore.rp) v(x1.xcore.nl) v(x1.xcore.nh) v(x1.xcore.na)
else
  write release.raw v(vout) i(vsense) i(vin)
end

* A draw that loses regulation climbs in a sawtooth after the release, so the
* window 4 to 8 us after the release is judged on its worst point against the
* draw's own level before the step, which leaves its offset out.
let light = -1
let heavy = -1
let heavy_load = -1
let low = -1
let high = -1
let late_low = -1
let late_high = -1
let supply = 1
meas tran light avg v(vout) from=0.5u to=0.95u
meas tran heavy avg v(vout) from=8.5u to=8.95u
meas tran heavy_load avg i(vsense) from=8.5u to=8.95u
meas tran low min v(vout) from=0.95u to=8.95u
meas tran high max v(vout) from=8.95u to=17u
meas tran late_low min v(vout) from=13u to=17u
meas tran late_high max v(vout) from=13u to=17u
meas tran supply avg i(vin) from=13u to=17u
if (light lt 0) | (heavy lt 0) | (heavy_load lt 0) | (low lt 0) | (high lt 0) | (late_low lt 0) | (late_high lt 0) | (supply gt 0)
  echo "ERROR: a measurement found no point"
  quit 1
end

* The operating point can land in the bias generator's zero-current state, where
* VOUT sits near 0 V and the drift is small too. Both levels must regulate, within
* a band wide enough for an untrimmed offset, and the leg must carry its 4.9 mA.
if (light lt 1.1) | (light gt 1.3) | (heavy lt 1.1) | (heavy gt 1.3)
  echo "ERROR: VOUT does not regulate before the release"
  quit 1
end
if heavy_load lt 4.9e-3
  echo "ERROR: the switched leg carries less than 4.9 mA"
  quit 1
end
let light_error_mv = (light - 1.2)*1e3
let undershoot_mv = (light - low)*1e3
let overshoot_mv = (high - light)*1e3
let drift_mv = max(abs(late_high - light), abs(late_low - light))*1e3
let late_pp_mv = (late_high - late_low)*1e3
let late_supply_ua = -supply*1e6
let heavy_load_ma = heavy_load*1e3
echo "light_error_mv = $&light_error_mv"
echo "heavy_load_ma = $&heavy_load_ma"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "drift_mv = $&drift_mv"
echo "late_pp_mv = $&late_pp_mv"
echo "late_supply_ua = $&late_supply_ua"
.endc
.end
