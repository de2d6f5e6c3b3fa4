Manrail VIN ramp 0 to 1.8 V in 10 us with EN tied to VIN, whole circuit
.include ../../spice/manrail.spice

* VIN ramp from 0 V, reference present from the start
Vin vin 0 pwl(0 0 10u 1.8)
Vref vref_source 0 1.2
Rref vref_source vref 10k
* EN tied to VIN through 1 kohm
Ren vin en 1k

* clock at the ramping VIN level
Vclk_unit clk_unit 0 pulse(0 1 0.05u 1n 1n 49n 100n)
Bclk clk_source 0 V = v(vin) * v(clk_unit)
Rclk clk_source clk 1k

x1 vin 0 vout vref en clk ready manrail

Xready ready 0 0 vin vin ready_n sky130_fd_sc_hd__inv_1

* domain load at 0.1 mA
Cload vout 0 200p
XRstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=235

* Tight truncation-error control, because with the default trtol the kit flops
* in the sequencer can step over their own transitions and miscount.
.option method=gear trtol=1
.control
set num_threads=1
save v(vout) v(vin) v(ready) i(vin)
tran 2n 20u

let t_stop = 20e-6
let settle_from = t_stop - 1e-6
let found = 1

* READY against half of VIN, peak and final VOUT
let ready_high = (v(ready) gt 0.5 * v(vin)) * (v(vin) gt 0.9)
let ready_max = vecmax(ready_high)
let peak = -1
let vout_final = -1
let vout_swing = 9
let supply_end = 1
meas tran peak max v(vout)
meas tran vout_final avg v(vout) from=$&settle_from to=$&t_stop
meas tran vout_swing pp v(vout) from=$&settle_from to=$&t_stop
meas tran supply_end avg i(vin) from=$&settle_from to=$&t_stop
if peak < -0.5 | vout_final < -0.5 | vout_swing > 1 | supply_end > 0.5
  let found = 0
end

* READY rise, and the last time VOUT was outside 2% of its final value
let t_ready = vecmin(ready_high * time + (1 - ready_high))
let outside = abs(v(vout) - vout_final) gt (0.02 * vout_final)
let t_entry = vecmax(outside * time)
let t_probe = t_ready
if t_probe > t_stop
  let t_probe = t_stop
end
let vout_ready = -1
meas tran vout_ready find v(vout) at=$&t_probe

if found = 1 & t_ready < t_stop & vout_ready > -0.5
  let settled = (vout_swing lt 0.008) * (abs(vout_final - 1.2) lt 0.024)
  let ready_us = 1e6 * t_ready
  let margin_us = 1e6 * (t_ready - t_entry)
  let entry_us = 1e6 * t_entry
  echo "ready_us = $&ready_us"
  echo "vout_ready_v = $&vout_ready"
  echo "vout_final_v = $&vout_final"
  echo "in_band_us = $&entry_us"
  echo "ready_margin_us = $&margin_us"
  echo "peak_v = $&peak"
  echo "settled = $&settled"
else
  echo "ERROR: READY never rose, or a measure found no point"
end
.endc
.end
