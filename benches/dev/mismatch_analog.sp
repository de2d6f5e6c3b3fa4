manrail mismatch_analog: settled VOUT at 0.1 and 5 mA and the 100 ns steps between them, regulator without the sequencer, for mismatch seeds
.include ../../spice/manrail.spice

* supply and control levels
* Control lines change on the sequencer's counts (1, 8 and 48 at 10 MHz after EN
* at 0.5 us) with 1 ns edges.
.param t_bias=0.75u t_core=1.45u t_release=5.45u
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

* load leg of the tran bench, 100 ns gate edges at 10 and 14 us
Cload vout 0 200p
XRstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=235
Vsense vout step_top 0
XRstep step_top step_mid sky130_fd_pr__res_generic_po w=5 l=20
XMstep step_mid step_gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.38 as=6.38 pd=86 ps=86
Vstep step_source 0 pwl(0 0 10u 0 10.1u {vdd} 14u {vdd} 14.1u 0)
Rstep step_source step_gate 1k

.option method=gear
.control
set num_threads=1
save v(vout) i(vsense)
tran 2n 18u
let light = -1
let heavy = -1
let low = -1
let high = -1
let final = -1
let ripple = -1
meas tran light avg v(vout) from=9.5u to=9.95u
meas tran heavy avg v(vout) from=13.5u to=13.95u
meas tran low min v(vout) from=9.95u to=13.95u
meas tran high max v(vout) from=13.95u to=18u
meas tran final avg v(vout) from=17.5u to=18u
meas tran ripple pp v(vout) from=17.5u to=18u
if (light lt 0) | (heavy lt 0) | (low lt 0) | (high lt 0) | (final lt 0) | (ripple lt 0)
  echo "ERROR: a measurement found no point"
  quit 1
end
let light_error_mv = (light - 1.2)*1e3
let heavy_error_mv = (heavy - 1.2)*1e3
let undershoot_mv = (light - low)*1e3
let overshoot_mv = (high - heavy)*1e3
let final_error_mv = (final - 1.2)*1e3
let ripple_mv = ripple*1e3
echo "light_error_mv = $&light_error_mv"
echo "heavy_error_mv = $&heavy_error_mv"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "final_error_mv = $&final_error_mv"
echo "ripple_mv = $&ripple_mv"
.endc
.end
