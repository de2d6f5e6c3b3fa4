manrail dc: settled VOUT at {vdd} and {iload}, whole circuit from a transient start
.include ../spice/manrail.spice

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
.param iload=100u
Cload vout 0 200p
Rload vout 0 {1.2/iload}

* Tight truncation-error control, because with the default trtol the kit flops
* in the sequencer can step over their own transitions and miscount.
* The 10 ns step limit lets the quiet half of each clock period go in a few
* steps; the clock edges still set their own breakpoints.
.option method=gear trtol=1
.control
set num_threads=1
save v(vout) v(en) @m.x1.xanalog.xvset.xminn.msky130_fd_pr__nfet_01v8[vds] @m.x1.xanalog.xvset.xminn.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xanalog.xvset.xminp.msky130_fd_pr__nfet_01v8[vds] @m.x1.xanalog.xvset.xminp.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 13u 0 10n
let last = length(v(vout)) - 1
let margin_fb = @m.x1.xanalog.xvset.xminn.msky130_fd_pr__nfet_01v8[vds][last] - @m.x1.xanalog.xvset.xminn.msky130_fd_pr__nfet_01v8[vdsat][last]
let margin_ref = @m.x1.xanalog.xvset.xminp.msky130_fd_pr__nfet_01v8[vds][last] - @m.x1.xanalog.xvset.xminp.msky130_fd_pr__nfet_01v8[vdsat][last]
let margin = min(margin_fb, margin_ref)
echo "pair_vds_margin_v = $&margin"
write dc.raw v(vout) v(en)
.endc
.end
