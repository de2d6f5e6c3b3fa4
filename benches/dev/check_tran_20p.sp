manrail tran check: wake-up, then 0.1 to 5 mA and back into 20 pF, whole circuit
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

* READY drives one kit inverter from the domain's own supply
Vlogic vlogic 0 {vdd}
Xready ready 0 0 vlogic vlogic ready_n sky130_fd_sc_hd__inv_1

* domain load: 20 pF, 0.1 mA static, switched leg sized for at least 4.9 mA at slow
Cload vout 0 20p
XRstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=250
Vsense vout step_top 0
XRstep step_top step_mid sky130_fd_pr__res_generic_po w=5 l=20
XMstep step_mid step_gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.38 as=6.38 pd=86 ps=86
Vstep step_source 0 pwl(0 0 14u 0 14.1u {vdd} 24u {vdd} 24.1u 0)
Rstep step_source step_gate 1k

* Tight truncation-error control, because with the default trtol the kit flops
* in the sequencer can step over their own transitions and miscount.
.option method=gear trtol=1
* No device currents are saved, because the extracted core renumbers its devices.
.control
set num_threads=1
save v(vout) v(en) v(ready) i(vsense) i(vin) v(step_gate) v(x1.xanalog.xcore.vg)
tran 2n 32u
write tran.raw v(vout) v(en) v(ready) i(vsense) i(vin) v(step_gate) v(x1.xanalog.xcore.vg)
.endc
.end
