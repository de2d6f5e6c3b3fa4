manrail_core wake-up and load steps with ideal bias stand-ins

.param cload=200p
.param ibias=1u idnb=0.97u
.param tstep_up=10u tstep_down=16u tdown=22.5u

* supplies
vin vin 0 {vdd}
vbias vbias 0 {vdd}
vs3 vs3src 0 1.2
rs3 vs3src vs3 100

* bias stand-ins, on from bias_en at 0.3 us
* per corner: ibias 0.68u, 1u, 1.38u and idnb 0.67u, 0.97u, 1.34u (slow, tt, fast)
ifix vbias ifix pwl(0 0 0.3u 0 0.31u {ibias})
iup vbias iup pwl(0 0 0.3u 0 0.31u {ibias})
ic2 vbias ic2 pwl(0 0 0.3u 0 0.31u {ibias})
idn idn 0 pwl(0 0 0.3u 0 0.31u {idnb})

* sequencer stand-ins, 1 kohm source resistance and 1 ns edges
vcoreen coreen_s 0 pwl(0 0 1u 0 1.001u {vdd} {tdown} {vdd} {tdown+1n} 0)
vcoreenn coreenn_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 {tdown} 0 {tdown+1n} {vdd})
vhold hold_s 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 {tdown} 0 {tdown+1n} {vdd})
vholdn holdn_s 0 pwl(0 0 5u 0 5.001u {vdd} {tdown} {vdd} {tdown+1n} 0)
vstart start_s 0 pwl(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0)
vstartn startn_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
rcoreen coreen_s coreen 1k
rcoreenn coreenn_s coreenn 1k
rhold hold_s hold 1k
rholdn holdn_s holdn 1k
rstart start_s start 1k
rstartn startn_s startn 1k

xcore vin 0 vout vout vs3 ifix iup idn ic2 coreen coreenn hold holdn start startn manrail_core

* load: static leg near 0.1 mA, step leg switched by an nfet driven through 1 kohm
cl vout 0 {cload}
vlsense vout lout 0
xrstatic lout 0 sky130_fd_pr__res_generic_po w=1 l=250
xrstep lout lmid sky130_fd_pr__res_generic_po w=5 l=20
xsw lmid lgate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7 pd=46 ps=56
vlgate lgate_s 0 pwl(0 0 {tstep_up} 0 {tstep_up+100n} {vdd} {tstep_down} {vdd} {tstep_down+100n} 0)
rlgate lgate_s lgate 1k

.control
set num_threads=1
save v(vout) v(xcore.vg) v(xcore.na) v(xcore.upg) v(xcore.dng) v(xcore.nr) v(xcore.bg) v(xcore.vset) v(ic2) i(vin) i(vlsense) i(vs3)
tran 2n 24u 0 5n uic
write core_tb.raw v(vout) v(xcore.vg) v(xcore.na) v(xcore.upg) v(xcore.dng) v(xcore.nr) v(xcore.bg) v(xcore.vset) v(ic2) i(vin) i(vlsense) i(vs3)

* sentinels, since a failed meas keeps the old value
let t_wake = -1
let v_light = -1
let v_heavy = -1
let v_final = -1
let v_min = -1
let v_max = -1
let v_peak = -1
let i_vin = 1
let i_load = -1
let i_step = -1
let i_vs3 = 1
let t_rise10 = -1
let t_rise90 = -1
let t_off = -1
let t_min = -1
let t_max = -1
let v_rebound = -1
let v_dip = -1

meas tran t_wake when v(vout)=1.176 rise=1
meas tran v_peak max v(vout) from=1u to=9.9u
meas tran v_light avg v(vout) from=9u to=9.95u
meas tran v_heavy avg v(vout) from=15u to=15.95u
meas tran v_final avg v(vout) from=21u to=21.95u
meas tran v_min min v(vout) from=9.95u to=15.95u
meas tran v_max max v(vout) from=15.95u to=21.95u
meas tran i_vin avg i(vin) from=9u to=9.95u
meas tran i_load avg i(vlsense) from=9u to=9.95u
meas tran i_vs3 avg i(vs3) from=9u to=9.95u
meas tran i_step avg i(vlsense) from=15u to=15.95u
let i10 = i_load+0.1*(i_step-i_load)
let i90 = i_load+0.9*(i_step-i_load)
meas tran t_rise10 when i(vlsense)=i10 rise=1 from=9.95u
meas tran t_rise90 when i(vlsense)=i90 rise=1 from=9.95u
meas tran t_off when v(vout)=0.12 fall=1 from=22.5u

* rebound after the undershoot and dip after the overshoot
meas tran t_min min_at v(vout) from=9.95u to=15.95u
meas tran t_max max_at v(vout) from=15.95u to=21.95u
meas tran v_rebound max v(vout) from=$&t_min to=15.95u
meas tran v_dip min v(vout) from=$&t_max to=21.95u

* recovery: last exit from a 12 mV band around the settled level, from the start
* of each gate edge. A band edge that is never crossed leaves the edge time.
let t_up_hi = 10u
let t_up_lo = 10u
let t_dn_hi = 16u
let t_dn_lo = 16u
let band_up_hi = v_heavy+0.012
let band_up_lo = v_heavy-0.012
let band_dn_hi = v_final+0.012
let band_dn_lo = v_final-0.012
meas tran t_up_hi when v(vout)=$&band_up_hi cross=last from=10u to=15.95u
meas tran t_up_lo when v(vout)=$&band_up_lo cross=last from=10u to=15.95u
meas tran t_dn_hi when v(vout)=$&band_dn_hi cross=last from=16u to=21.95u
meas tran t_dn_lo when v(vout)=$&band_dn_lo cross=last from=16u to=21.95u

let found = (t_min gt 0) & (t_max gt 0) & (v_rebound gt 0) & (v_dip gt 0) & (t_wake gt 0) & (v_light gt 0) & (v_heavy gt 0) & (v_final gt 0) & (v_min gt 0) & (v_max gt 0) & (v_peak gt 0) & (i_vin lt 0) & (i_load gt 0) & (i_step gt 0) & (t_rise10 gt 0) & (t_rise90 gt 0) & (t_off gt 0)
if found eq 0
  echo "ERROR: a measurement found no point"
end
let wake_us = (t_wake-1u)*1e6
let peak_v = v_peak
let undershoot_mv = (v_light-v_min)*1e3
let overshoot_mv = (v_max-v_heavy)*1e3
let iq_ua = (-i_vin-i_load)*1e6
let i_step_ma = i_step*1e3
let edge_ns = (t_rise90-t_rise10)*1e9
let vs3_ua = -i_vs3*1e6
echo "wake_us = $&wake_us"
echo "peak_v = $&peak_v"
echo "vout_light_v = $&v_light"
echo "vout_heavy_v = $&v_heavy"
echo "vout_final_v = $&v_final"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "iq_ua = $&iq_ua"
echo "vs3_ua = $&vs3_ua"
echo "i_step_ma = $&i_step_ma"
echo "edge_ns = $&edge_ns"
let rebound_mv = (v_rebound-v_light)*1e3
let dip_mv = (v_final-v_dip)*1e3
let t_up = (t_up_hi gt t_up_lo)*t_up_hi + (t_up_hi le t_up_lo)*t_up_lo
let t_dn = (t_dn_hi gt t_dn_lo)*t_dn_hi + (t_dn_hi le t_dn_lo)*t_dn_lo
let recover_up_us = (t_up-10u)*1e6
let recover_down_us = (t_dn-16u)*1e6
echo "rebound_mv = $&rebound_mv"
echo "dip_mv = $&dip_mv"
echo "recover_up_us = $&recover_up_us"
echo "recover_down_us = $&recover_down_us"
let discharge_ns = (t_off-22.5u)*1e9
echo "discharge_ns = $&discharge_ns"
.endc
.end
