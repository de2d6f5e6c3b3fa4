manrail iq: ground current at 0.1 mA, whole circuit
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

* static load of 100 uA at tt, its current sensed apart from the 200 pF
Cload vout 0 200p
Vload vout load_top 0
XRstatic load_top 0 sky130_fd_pr__res_generic_po w=1 l=235

* Tight truncation-error control, because with the default trtol the kit flops
* in the sequencer can step over their own transitions and miscount.
* The 10 ns step limit lets the quiet half of each clock period go in a few
* steps; the clock edges still set their own breakpoints.
.option method=gear trtol=1
.control
set num_threads=1
save v(vout) v(en) v(ready) i(vin) i(vload)
tran 2n 18u 0 10n
write iq.raw v(vout) v(en) v(ready) i(vin) i(vload)
.endc
.end
