Manrail EN low for 3 us from 3 us into the wake-up, then high again, whole circuit
.include ../../spice/manrail.spice

* supply, reference and logic drivers
Vin vin 0 {vdd}
Vref vref_source 0 1.2
Rref vref_source vref 10k
Ven en_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 3.5u {vdd} 3.501u 0 6.5u 0 6.501u {vdd})
Ren en_source en 1k
Vclk clk_source 0 pulse(0 {vdd} 0.05u 1n 1n 49n 100n)
Rclk clk_source clk 1k

x1 vin 0 vout vref en clk ready manrail

Vlogic vlogic 0 {vdd}
Xready ready 0 0 vlogic vlogic ready_n sky130_fd_sc_hd__inv_1

* domain load at 0.1 mA
Cload vout 0 200p
XRstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=235

* Tight truncation-error control, because with the default trtol the kit flops
* in the sequencer can step over their own transitions and miscount.
.option method=gear trtol=1
.control
set num_threads=1
save v(vout) v(en) v(ready)
tran 2n 16.5u

* EN edges and the settled window
let t_low = 3.5e-6
let t_high = 6.5e-6
let t_stop = 16.5e-6
let settle_from = t_stop - 1e-6
let found = 1

let supply = -1
meas tran supply max v(en)
let half = supply / 2

* READY must stay low through the interrupted wake-up
let ready_early = 9
meas tran ready_early max v(ready) from=0 to=$&t_high
if ready_early > half
  echo "ERROR: READY rose before the second enable"
  let found = 0
end

* READY after the second enable, once only
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1 from=$&t_high
let ready_from = t_ready + 50e-9
let ready_dip = -1
meas tran ready_dip min v(ready) from=$&ready_from to=$&t_stop
if t_ready < 0 | ready_dip < 0
  let found = 0
end

* settled value and peak
let vout_final = -1
let vout_swing = 9
let peak = -1
meas tran vout_final avg v(vout) from=$&settle_from to=$&t_stop
meas tran vout_swing pp v(vout) from=$&settle_from to=$&t_stop
meas tran peak max v(vout) from=$&t_high to=$&t_stop
if vout_final < 0 | vout_swing > 0.008 | peak < 0
  let found = 0
end

* last time outside the 2% band, before or after READY
let band = 0.02 * vout_final
let outside = (abs(v(vout) - vout_final) gt band) * (time gt t_high)
let t_entry = vecmax(outside * time)
if t_entry lt t_high
  let t_entry = t_high
end

let vout_ready = -1
meas tran vout_ready find v(vout) at=$&t_ready

if found = 1 & vout_ready > 0
  let ready_us = 1e6 * (t_ready - t_high)
  let margin_us = 1e6 * (t_ready - t_entry)
  let entry_us = 1e6 * (t_entry - t_high)
  echo "ready_after_enable_us = $&ready_us"
  echo "vout_ready_v = $&vout_ready"
  echo "vout_final_v = $&vout_final"
  echo "in_band_after_enable_us = $&entry_us"
  echo "ready_margin_us = $&margin_us"
  echo "peak_v = $&peak"
  let swing_mv = 1e3 * vout_swing
  echo "final_swing_mv = $&swing_mv"
  if ready_dip < half
    echo "ERROR: READY fell again after the second enable"
  end
else
  echo "ERROR: a measure found no point"
end
.endc
.end
