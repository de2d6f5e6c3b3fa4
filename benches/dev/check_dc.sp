manrail dc check: settled VOUT at {vdd} and {iload} with mismatch, whole circuit from a transient start, core currents with probe=1
.include ../../spice/manrail.spice

* probe=1 saves the core's device currents too, so it needs --schematic
.param iload=100u probe=0
.csparam probe_on={probe}

Vin vin 0 {vdd}
Vref vref_source 0 1.2
Rref vref_source vref 10k
Ven en_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
Ren en_source en 1k
Vclk clk_source 0 pulse(0 {vdd} 0.05u 1n 1n 49n 100n)
Rclk clk_source clk 1k

x1 vin 0 vout vref en clk ready manrail

Vlogic vlogic 0 {vdd}
Xready ready 0 0 vlogic vlogic ready_n sky130_fd_sc_hd__inv_1

* resistive load drawing {iload} at 1.2 V, 0.1 mA unless the row sets it
Cload vout 0 200p
Rload vout 0 {1.2/iload}

* Tight truncation-error control, because with the default trtol the kit flops
* in the sequencer can step over their own transitions and miscount.
.option method=gear trtol=1
.control
set num_threads=1
save v(vout) v(en) v(x1.xanalog.xcore.vg) @m.x1.xanalog.xvset.xminn.msky130_fd_pr__nfet_01v8[vds] @m.x1.xanalog.xvset.xminn.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xanalog.xvset.xminp.msky130_fd_pr__nfet_01v8[vds] @m.x1.xanalog.xvset.xminp.msky130_fd_pr__nfet_01v8[vdsat]
if probe_on = 1
  save v(x1.vs3) v(x1.xanalog.xcore.vset) @m.x1.xanalog.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] @m.x1.xanalog.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id] @m.x1.xanalog.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xanalog.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xanalog.xcore.xmfix1.msky130_fd_pr__nfet_01v8[id] @m.x1.xanalog.xcore.xmfix3.msky130_fd_pr__nfet_01v8[id] @m.x1.xanalog.xcore.xmdn3.msky130_fd_pr__nfet_01v8[id] @m.x1.xanalog.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xanalog.xcore.xmc2.msky130_fd_pr__nfet_01v8[id]
end
tran 2n 20u
let last = length(v(vout)) - 1
let margin_fb = @m.x1.xanalog.xvset.xminn.msky130_fd_pr__nfet_01v8[vds][last] - @m.x1.xanalog.xvset.xminn.msky130_fd_pr__nfet_01v8[vdsat][last]
let margin_ref = @m.x1.xanalog.xvset.xminp.msky130_fd_pr__nfet_01v8[vds][last] - @m.x1.xanalog.xvset.xminp.msky130_fd_pr__nfet_01v8[vdsat][last]
let margin = min(margin_fb, margin_ref)
echo "pair_vds_margin_v = $&margin"
if probe_on = 1
  write dc.raw v(vout) v(en) v(x1.xanalog.xcore.vg) v(x1.vs3) v(x1.xanalog.xcore.vset) @m.x1.xanalog.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] @m.x1.xanalog.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id] @m.x1.xanalog.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xanalog.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xanalog.xcore.xmfix1.msky130_fd_pr__nfet_01v8[id] @m.x1.xanalog.xcore.xmfix3.msky130_fd_pr__nfet_01v8[id] @m.x1.xanalog.xcore.xmdn3.msky130_fd_pr__nfet_01v8[id] @m.x1.xanalog.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xanalog.xcore.xmc2.msky130_fd_pr__nfet_01v8[id]
else
  write dc.raw v(vout) v(en) v(x1.xanalog.xcore.vg)
end
.endc
.end
