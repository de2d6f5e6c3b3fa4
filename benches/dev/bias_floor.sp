Manrail bias floor: VOUT up to 1.2 V, held at 0.85 V for 10 us, then back

* Supplies and ammeters
VIN vin 0 {vdd}
VSS vss 0 0
VBVIN vin vin_bias 0

* BIAS_EN at 0.3 us through 1 kohm
VEN en_drive 0 PWL(0 0 0.3u 0 0.301u {vdd})
REN en_drive bias_en 1k
VENN enn_drive 0 PWL(0 {vdd} 0.3u {vdd} 0.301u 0)
RENN enn_drive bias_en_n 1k

* VOUT ramp as in the start-up bench, 0.85 V from 31 to 41 us
VRAMP ramp 0 PWL(0 0 1u 0 21u 1.2 30u 1.2 31u 0.85 41u 0.85 42u 1.2 50u 1.2)
RRAMP ramp vout 10

XBIAS vin_bias vss vout bias_en bias_en_n ifix iup idn ic2 iamp manrail_bias

* Loads as in the start-up bench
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
save i(VMFIX) i(VMDN) i(VBVIN) v(xbias.d) @m.xbias.xmpfc.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 50u

* VOUT still at 0 V, then rest, hold and return
let found = 1
let ifix_start = -1
meas tran ifix_start avg i(VMFIX) from=0.8u to=1u
let ifix_rest = -1
let idn_rest = -1
let ifix_hold = -1
let idn_hold = -1
let ifix_back = -1
meas tran ifix_rest avg i(VMFIX) from=29u to=30u
meas tran idn_rest avg i(VMDN) from=29u to=30u
meas tran ifix_hold min i(VMFIX) from=31.5u to=41u
meas tran idn_hold min i(VMDN) from=31.5u to=41u
meas tran ifix_back avg i(VMFIX) from=49u to=50u

* floor current into the nfet reference, and the latch
let floor_off = 1
let floor_rest = 1
let floor_hold = 1
let d_hold = 9
meas tran floor_off avg @m.xbias.xmpfc.msky130_fd_pr__pfet_01v8_lvt[id] from=0.1u to=0.29u
meas tran floor_rest avg @m.xbias.xmpfc.msky130_fd_pr__pfet_01v8_lvt[id] from=29u to=30u
meas tran floor_hold avg @m.xbias.xmpfc.msky130_fd_pr__pfet_01v8_lvt[id] from=40u to=41u
meas tran d_hold max v(xbias.d) from=31u to=42u

let vin_off = 1
let vin_rest = -1
meas tran vin_off avg i(VBVIN) from=0.1u to=0.29u
meas tran vin_rest avg i(VBVIN) from=29u to=30u

if ifix_start < 0 | ifix_rest <= 0 | idn_rest <= 0 | ifix_hold < 0 | idn_hold < 0 | ifix_back <= 0
  let found = 0
end
if floor_off = 1 | floor_rest = 1 | floor_hold = 1 | d_hold = 9 | vin_off = 1 | vin_rest = -1
  let found = 0
end

if found = 1
  let hold_ratio = ifix_hold / ifix_rest
  if idn_hold / idn_rest < hold_ratio
    let hold_ratio = idn_hold / idn_rest
  end
  let back_ratio = ifix_back / ifix_rest
  let start_ratio = ifix_start / ifix_rest
  let ifix_ua = 1e6 * ifix_rest
  let floor_off_na = 1e9 * abs(floor_off)
  let floor_rest_na = 1e9 * abs(floor_rest)
  let floor_hold_na = 1e9 * abs(floor_hold)
  let vin_off_na = 1e9 * vin_off
  let vin_rest_ua = 1e6 * vin_rest
  echo "ifix_rest_ua = $&ifix_ua"
  echo "start_ratio = $&start_ratio"
  echo "hold_ratio = $&hold_ratio"
  echo "back_ratio = $&back_ratio"
  echo "floor_off_na = $&floor_off_na"
  echo "floor_rest_na = $&floor_rest_na"
  echo "floor_hold_na = $&floor_hold_na"
  echo "d_hold_v = $&d_hold"
  echo "vin_off_na = $&vin_off_na"
  echo "vin_rest_ua = $&vin_rest_ua"
else
  echo "bias_floor: a measure found no point"
end
.endc
.end
