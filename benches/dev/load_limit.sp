manrail load_limit: no load, then a load ramp into a short on VOUT, regulator without the sequencer
.include ../../spice/manrail.spice

* control levels of the line bench, EN at 0.5 us and counts 1, 8 and 48
.param t_bias=0.75u t_core=1.45u t_release=5.45u
.param t_open=8u t_close=20u t_ramp=24u t_full=324u t_stop=328u
Vin vin 0 {vdd}
Vbias bias_source 0 pwl(0 0 {t_bias} 0 {t_bias+1n} {vdd})
Vbias_n bias_n_source 0 pwl(0 {vdd} {t_bias} {vdd} {t_bias+1n} 0)
Vcore core_source 0 pwl(0 0 {t_core} 0 {t_core+1n} {vdd})
Vcore_n core_n_source 0 pwl(0 {vdd} {t_core} {vdd} {t_core+1n} 0)
Vhold hold_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
Vhold_n hold_n_source 0 pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
Vstart start_source 0 pwl(0 0 {t_core} 0 {t_core+1n} {vdd} {t_release} {vdd} {t_release+1n} 0)
Vstart_n start_n_source 0 pwl(0 {vdd} {t_core} {vdd} {t_core+1n} 0 {t_release} 0 {t_release+1n} {vdd})
Rbias bias_source bias_en 1k
Rbias_n bias_n_source bias_en_n 1k
Rcore core_source core_en 1k
Rcore_n core_n_source core_en_n 1k
Rhold hold_source hold 1k
Rhold_n hold_n_source hold_n 1k
Rstart start_source start 1k
Rstart_n start_n_source start_n 1k

Vref vref_source 0 1.2
Rref vref_source vref 10k

x1 vin 0 vout vout vref vs3 vs3 bias_en bias_en_n core_en core_en_n hold hold_n start start_n manrail_analog

* static leg of the tran bench behind a switch, open from t_open to t_close
Cload vout 0 200p
Vsense vout load_top 0
XRstatic load_top static_mid sky130_fd_pr__res_generic_po w=1 l=235
XMstatic static_mid static_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Vstatic static_source 0 pwl(0 {vdd} {t_open} {vdd} {t_open+0.1u} 0 {t_close} 0 {t_close+0.1u} {vdd})
Rstatic static_source static_gate 1k

* Overload leg: 1000/0.15 um nfet whose gate ramps over 300 us, slowly enough for
* the loop to follow, so the load passes 5 mA and ends as a short of well under an ohm.
XMshort load_top short_gate 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6
Vshort short_source 0 pwl(0 0 {t_ramp} 0 {t_full} {vdd})
Rshort short_source short_gate 1k

.option method=gear
.control
set num_threads=1
save v(vout) i(vsense) i(vin)
tran 5n 328u 0 20n
write load_limit.raw v(vout) i(vsense) i(vin)

* a failed meas keeps its old value, so preset each one to a value it cannot return
let vout_loaded = -1
let vout_open_peak = -1
let vout_open_end = -1
let vout_open_pp = -1
let load_open = -1
let load_drop = -1
let load_short = -1
let supply_short = 1
let vout_short = -1
meas tran vout_loaded avg v(vout) from=23u to=24u
meas tran vout_open_peak max v(vout) from=8u to=20u
meas tran vout_open_end avg v(vout) from=19u to=20u
meas tran vout_open_pp pp v(vout) from=19u to=20u
meas tran load_open avg i(vsense) from=19u to=20u
meas tran load_drop find i(vsense) when v(vout)=1.176 fall=1 td=24u
meas tran load_short avg i(vsense) from=326u to=328u
meas tran supply_short avg i(vin) from=326u to=328u
meas tran vout_short avg v(vout) from=326u to=328u
if load_open < -0.5 or vout_loaded < 0 or vout_open_peak < 0 or vout_open_end < 0 or vout_open_pp < 0 or load_drop < 0 or load_short < 0 or supply_short > 0 or vout_short < 0
  echo "ERROR: a load-limit figure was not found"
  quit 1
end
let vout_open_rise = (vout_open_peak - vout_loaded)*1e3
let vout_open_pp_mv = vout_open_pp*1e3
let load_open_ua = load_open*1e6
let load_drop_ma = load_drop*1e3
let load_short_ma = load_short*1e3
let supply_short_ma = -supply_short*1e3
echo "vout_loaded_v = $&vout_loaded"
echo "vout_open_v = $&vout_open_end"
echo "vout_open_rise_mv = $&vout_open_rise"
echo "vout_open_pp_mv = $&vout_open_pp_mv"
echo "load_open_ua = $&load_open_ua"
echo "load_drop_ma = $&load_drop_ma"
echo "load_short_ma = $&load_short_ma"
echo "supply_short_ma = $&supply_short_ma"
echo "vout_short_v = $&vout_short"
quit 0
.endc
.end
