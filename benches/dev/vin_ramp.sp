Manrail VIN ramp 0 to 1.8 V in {ramp} with EN low (en_vin=0) or tied to VIN (en_vin=1), whole circuit
.include ../../spice/manrail.spice

.param ramp=10u en_vin=0
.csparam ramp_time={ramp}
.csparam en_tied={en_vin}

* VIN ramp from 0 V, reference present from the start
Vin vin 0 pwl(0 0 {ramp} 1.8)
Vref vref_source 0 1.2
Rref vref_source vref 10k

* EN through 1 kohm, held low or tied to VIN
Ben en_source 0 V = {en_vin} * v(vin)
Ren en_source en 1k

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

* The run goes on for at least 20 us and 4 us past the ramp's end.
let t_stop = ramp_time + 4e-6
if t_stop lt 20e-6
  let t_stop = 20e-6
end
tran 2n $&t_stop
write vin_ramp.raw v(vout) v(vin) v(ready)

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
if (peak lt -0.5) | (vout_final lt -0.5) | (vout_swing gt 1) | (supply_end gt 0.5)
  let found = 0
end

if en_tied = 0

  * how long VOUT stood above 0.1 V, from its first to its last time there
  let above = v(vout) gt 0.1
  let above_from = vecmin(above * time + (1 - above) * t_stop)
  let above_to = vecmax(above * time)
  let above_us = 0
  if above_to gt above_from
    let above_us = 1e6 * (above_to - above_from)
  end

  if found = 1
    let settled = vout_swing lt 0.008
    let supply_ua = -1e6 * supply_end
    echo "ready_high = $&ready_max"
    echo "peak_v = $&peak"
    echo "above_100mv_us = $&above_us"
    if vecmax(above) gt 0
      let from_us = 1e6 * above_from
      echo "above_100mv_from_us = $&from_us"
    end
    echo "vout_final_v = $&vout_final"
    echo "settled = $&settled"
    echo "vin_current_ua = $&supply_ua"
    if ready_max gt 0
      echo "ERROR: READY rose with EN low"
    end
  else
    echo "ERROR: a measure found no point"
  end
else

  * READY rise, and the last time VOUT was outside 2% of its final value
  let t_ready = vecmin(ready_high * time + (1 - ready_high))
  let outside = abs(v(vout) - vout_final) gt (0.02 * vout_final)
  let t_entry = vecmax(outside * time)
  let t_probe = t_ready
  if t_probe gt t_stop
    let t_probe = t_stop
  end
  let vout_ready = -1
  let vin_ready = -1
  let vin_entry = -1
  meas tran vout_ready find v(vout) at=$&t_probe
  meas tran vin_ready find v(vin) at=$&t_probe
  meas tran vin_entry find v(vin) at=$&t_entry

  if (found = 1) & (t_ready lt t_stop) & (vout_ready gt -0.5) & (vin_ready gt -0.5) & (vin_entry gt -0.5)
    let settled = (vout_swing lt 0.008) * (abs(vout_final - 1.2) lt 0.024)
    let ready_us = 1e6 * t_ready
    let margin_us = 1e6 * (t_ready - t_entry)
    let entry_us = 1e6 * t_entry
    echo "ready_us = $&ready_us"
    echo "vout_ready_v = $&vout_ready"
    echo "vin_ready_v = $&vin_ready"
    echo "vout_final_v = $&vout_final"
    echo "in_band_us = $&entry_us"
    echo "vin_in_band_v = $&vin_entry"
    echo "ready_margin_us = $&margin_us"
    echo "peak_v = $&peak"
    echo "settled = $&settled"
  else
    echo "ERROR: READY never rose, or a measure found no point"
  end
end
.endc
.end
