manrail wake check: wake-up to {stop} with the static domain load and {iload} more from time zero, whole circuit
.include ../../spice/manrail.spice

.param stop=12u iload=0
.csparam wake_stop={stop}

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

* domain load as in the load-step bench with the switched leg held off, and iload
* more from time zero through a resistor (none unless set)
Cload vout 0 200p
Vsense vout load_top 0
XRstatic load_top 0 sky130_fd_pr__res_generic_po w=1 l=250
XRstep load_top step_mid sky130_fd_pr__res_generic_po w=5 l=20
XMstep step_mid step_gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.38 as=6.38 pd=86 ps=86
Vstep step_source 0 0
Rstep step_source step_gate 1k
Rload load_top 0 {iload > 0 ? 1.2/iload : 1e12}

* The kit flops need the tight truncation-error control to count right.
.option method=gear trtol=1
.control
set num_threads=1
save v(vout) v(en) v(ready) i(vsense) v(x1.xanalog.xcore.vg) v(x1.xanalog.xcore.bg) v(x1.start) @m.x1.xanalog.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] @m.x1.xanalog.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id]
tran 2n $&wake_stop
write wake.raw v(vout) v(en) v(ready) i(vsense) v(x1.xanalog.xcore.vg) v(x1.xanalog.xcore.bg) v(x1.start) @m.x1.xanalog.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] @m.x1.xanalog.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id]
.endc
.end
