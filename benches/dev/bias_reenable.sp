Manrail bias second enable: start-up, BIAS_EN low for 1 us with VOUT discharged, then a second start-up

VIN vin 0 {vdd}
VSS vss 0 0
VBVIN vin vin_bias 0
VBVOUT vout vout_bias 0

* BIAS_EN high at 0.3 us, low from 31 us to 32 us
VEN en_drive 0 PWL(0 0 0.3u 0 0.301u {vdd} 31u {vdd} 31.001u 0 32u 0 32.001u {vdd})
REN en_drive bias_en 1k
VENN enn_drive 0 PWL(0 {vdd} 0.3u {vdd} 0.301u 0 31u 0 31.001u {vdd} 32u {vdd} 32.001u 0)
RENN enn_drive bias_en_n 1k

* VOUT ramps up, falls to 0 V while BIAS_EN is low, then ramps up again.
* The second ramp starts 0.7 us after BIAS_EN and its window 1 us after, as in the first.
VRAMP ramp 0 PWL(0 0 1u 0 21u 1.2 31u 1.2 31.5u 0 32.7u 0 52.7u 1.2 60u 1.2)
RRAMP ramp vout 10

XBIAS vin_bias vss vout_bias bias_en bias_en_n ifix iup idn ic2 iamp manrail_bias

* Loads
VMFIX ifix ifix_load 0
XLFIX ifix_load ifix_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMUP iup iup_load 0
XLUP iup_load iup_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMC2 ic2 ic2_load 0
XLC2 ic2_load ic2_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMAMP iamp iamp_load 0
XLAMP iamp_load iamp_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMDN idn_load idn 0
XLDN idn_load idn_load vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(VMFIX) i(VMDN) i(VBVIN) i(VBVOUT) v(xbias.d) v(xbias.pr) v(xbias.pt) v(xbias.b)
tran 10n 60u

* First start-up
meas tran ifix_end1 avg i(VMFIX) from=29u to=30u
meas tran idn_end1 avg i(VMDN) from=29u to=30u
meas tran vin_end1 avg i(VBVIN) from=29u to=30u
meas tran ifix_min1 min i(VMFIX) from=1.3u to=30u
meas tran idn_min1 min i(VMDN) from=1.3u to=30u
meas tran d_end1 avg v(xbias.d) from=29u to=30u
let d_enable = -1
let t_trip1 = -1
meas tran d_enable min v(xbias.d) from=0.3u to=1u
meas tran t_trip1 when v(xbias.d)=0.5 fall=1 from=0.3u

* Disabled
let b_off = 9
meas tran b_off min v(xbias.b) from=31u to=32u
meas tran d_off avg v(xbias.d) from=31.8u to=31.95u
meas tran vin_off avg i(VBVIN) from=31.8u to=31.95u

* Second start-up
meas tran ifix_end2 avg i(VMFIX) from=59u to=60u
meas tran idn_end2 avg i(VMDN) from=59u to=60u
meas tran vin_end2 avg i(VBVIN) from=59u to=60u
meas tran ifix_min2 min i(VMFIX) from=33u to=60u
meas tran idn_min2 min i(VMDN) from=33u to=60u
meas tran d_end2 avg v(xbias.d) from=59u to=60u
meas tran pr_end2 avg v(xbias.pr) from=59u to=60u
meas tran pt_end2 avg v(xbias.pt) from=59u to=60u
meas tran t_trip2 when v(xbias.d)=0.5 fall=1 from=32u

* IFIX at half its final value after each enable
let t_half1 = -1
let t_half2 = -1
let half = 0.5 * ifix_end1
meas tran t_half1 when i(VMFIX)=$&half rise=1 from=0.3u
meas tran t_half2 when i(VMFIX)=$&half rise=1 from=32u

let ratio1 = ifix_min1 / ifix_end1
if idn_min1 / idn_end1 < ratio1
  let ratio1 = idn_min1 / idn_end1
end
let ratio2 = ifix_min2 / ifix_end2
if idn_min2 / idn_end2 < ratio2
  let ratio2 = idn_min2 / idn_end2
end
let vin1_ua = 1e6 * vin_end1
let vin2_ua = 1e6 * vin_end2
let off_ua = 1e6 * vin_off
echo "ratio_first = $&ratio1"
echo "ratio_second = $&ratio2"
echo "vin_first_ua = $&vin1_ua"
echo "vin_second_ua = $&vin2_ua"
echo "vin_disabled_ua = $&off_ua"
if t_half1 > 0 & t_half2 > 0 & b_off < 9 & d_enable > 0 & t_trip1 > 0
  let rise1_ns = 1e9 * (t_half1 - 3e-7)
  let rise2_ns = 1e9 * (t_half2 - 32e-6)
  echo "ifix_half_first_ns = $&rise1_ns"
  echo "ifix_half_second_ns = $&rise2_ns"
  echo "b_disabled_min_v = $&b_off"
  let vout_trip1 = 1.2 * (t_trip1 - 1e-6) / 20e-6
  let vout_trip2 = 1.2 * (t_trip2 - 32.7e-6) / 20e-6
  echo "d_enable_min_v = $&d_enable"
  echo "vout_trip_first_v = $&vout_trip1"
  echo "vout_trip_second_v = $&vout_trip2"
else
  echo "bias_reenable: a measure found no point"
end
.endc
.end
