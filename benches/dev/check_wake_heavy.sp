manrail wake check: wake-up to 12 us into 5 mA and 200 pF from time zero, whole circuit
.include ../../spice/manrail.spice

* supply, reference and logic drivers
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

* resistive 5 mA load from time zero
Cload vout 0 200p
Vsense vout load_top 0
Rload load_top 0 240

* The kit flops need the tight truncation-error control to count right.
.option method=gear trtol=1
.control
set num_threads=1
save v(vout) v(en) v(ready) i(vsense) v(x1.xanalog.xcore.vg) v(x1.xanalog.xcore.bg) v(x1.start) @m.x1.xanalog.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] @m.x1.xanalog.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id]
tran 2n 12u
write wake.raw v(vout) v(en) v(ready) i(vsense) v(x1.xanalog.xcore.vg) v(x1.xanalog.xcore.bg) v(x1.start) @m.x1.xanalog.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] @m.x1.xanalog.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id]
.endc
.end
