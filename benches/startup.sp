Manrail bias start-up from the zero state while VOUT sweeps 0 to 1.2 V

* Supplies and ammeters
VIN vin 0 {vdd}
VSS vss 0 0
VBVIN vin vin_bias 0
VBVOUT vout vout_bias 0

* BIAS_EN at 0.3 us through 1 kohm, 1 ns edge
VEN en_drive 0 PWL(0 0 0.3u 0 0.301u {vdd})
REN en_drive bias_en 1k
VENN enn_drive 0 PWL(0 {vdd} 0.3u {vdd} 0.301u 0)
RENN enn_drive bias_en_n 1k

* VOUT ramp from 1 us, 20 us long, then held at 1.2 V
VRAMP ramp 0 PWL(0 0 1u 0 21u 1.2 30u 1.2)
RRAMP ramp vout 10

XBIAS vin_bias vss vout_bias bias_en bias_en_n ifix iup idn ic2 iamp manrail_bias

* Loads, each a kit diode through an ammeter
VMFIX ifix ifix_load 0
XLFIX ifix_load ifix_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMUP iup iup_load 0
XLUP iup_load iup_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMC2 ic2 ic2_load 0
XLC2 ic2_load ic2_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMAMP iamp iamp_load 0
XLAMP iamp_load iamp_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMDN idn_load idn 0
* w=4 l=0.5, VSG 1.13 V at 1 uA and slow in the gm/ID table, leaves IDN 0.37 V at 1.5 V
XLDN idn_load idn_load vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(VMFIX) i(VMUP) i(VMC2) i(VMAMP) i(VMDN) i(VBVIN) i(VBVOUT)
* Starts from the solved point with BIAS_EN low and VOUT at 0, which is the zero state
tran 10n 30u

* Regulating values, last microsecond
let found = 1
let ifix_end = -1
let iup_end = -1
let ic2_end = -1
let iamp_end = -1
let idn_end = -1
meas tran ifix_end avg i(VMFIX) from=29u to=30u
meas tran iup_end avg i(VMUP) from=29u to=30u
meas tran ic2_end avg i(VMC2) from=29u to=30u
meas tran iamp_end avg i(VMAMP) from=29u to=30u
meas tran idn_end avg i(VMDN) from=29u to=30u

* Lowest values once BIAS_EN has been high for 1 us
let ifix_min = -1
let iup_min = -1
let ic2_min = -1
let iamp_min = -1
let idn_min = -1
meas tran ifix_min min i(VMFIX) from=1.3u to=30u
meas tran iup_min min i(VMUP) from=1.3u to=30u
meas tran ic2_min min i(VMC2) from=1.3u to=30u
meas tran iamp_min min i(VMAMP) from=1.3u to=30u
meas tran idn_min min i(VMDN) from=1.3u to=30u

* Own supply, VIN and VOUT pins less the sourced outputs
let vin_end = 0
let vout_end = 0
meas tran vin_end avg i(VBVIN) from=29u to=30u
meas tran vout_end avg i(VBVOUT) from=29u to=30u

* Leakage with BIAS_EN low
let vin_off = -1
meas tran vin_off avg i(VBVIN) from=0.1u to=0.29u

* A failed measure keeps its preset, so each is checked before use
if ifix_end <= 0 | iup_end <= 0 | ic2_end <= 0 | iamp_end <= 0 | idn_end <= 0
  let found = 0
end
if ifix_min = -1 | iup_min = -1 | ic2_min = -1 | iamp_min = -1 | idn_min = -1
  let found = 0
end
if vin_end = 0 | vout_end = 0 | vin_off = -1
  let found = 0
end

if found = 1
  let ratio = ifix_min / ifix_end
  if iup_min / iup_end < ratio
    let ratio = iup_min / iup_end
  end
  if ic2_min / ic2_end < ratio
    let ratio = ic2_min / ic2_end
  end
  if iamp_min / iamp_end < ratio
    let ratio = iamp_min / iamp_end
  end
  if idn_min / idn_end < ratio
    let ratio = idn_min / idn_end
  end
  let supply_ua = 1e6 * (vin_end + vout_end - ifix_end - iup_end - ic2_end - iamp_end)
  let ifix_ua = 1e6 * ifix_end
  let iup_ua = 1e6 * iup_end
  let ic2_ua = 1e6 * ic2_end
  let iamp_ua = 1e6 * iamp_end
  let idn_ua = 1e6 * idn_end
  echo "ifix_ua = $&ifix_ua"
  echo "iup_ua = $&iup_ua"
  echo "ic2_ua = $&ic2_ua"
  echo "iamp_ua = $&iamp_ua"
  echo "idn_ua = $&idn_ua"
  let off_ua = 1e6 * vin_off
  echo "bias_supply_ua = $&supply_ua"
  echo "bias_off_ua = $&off_ua"
  echo "min_ratio = $&ratio"
else
  echo "startup: a measure found no point"
end
.endc
.end
