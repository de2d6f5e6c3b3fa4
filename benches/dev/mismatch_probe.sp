manrail mismatch probe: dc bench with the core's inner nets saved, for one mismatch sample
.include ../../spice/manrail.spice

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

.param iload=100u
Cload vout 0 200p
Vsense vout vout_load 0
Rload vout_load 0 {1.2/iload}

.option method=gear trtol=1
.control
set num_threads=1
save v(vout) v(en) i(vin) i(vsense) v(x1.xanalog.xcore.sgd) v(x1.xanalog.xcore.dng) v(x1.xanalog.xcore.nhl) v(x1.vs3) v(x1.hold) v(x1.start) v(x1.xanalog.xcore.vg) v(x1.xanalog.xcore.vset) v(x1.xanalog.xcore.vsetw) v(x1.xanalog.xcore.na) v(x1.xanalog.xcore.nl) v(x1.xanalog.xcore.nh) v(x1.xanalog.xcore.np) v(x1.xanalog.xcore.nub) v(x1.xanalog.xcore.ndb) v(x1.xanalog.xcore.dgd) v(x1.xanalog.xcore.upd) v(x1.xanalog.xcore.dnd) v(x1.xanalog.xcore.nwl) v(x1.xanalog.xcore.bg) v(x1.xanalog.xcore.nk) v(x1.xanalog.ifix) v(x1.xanalog.iup) v(x1.xanalog.idn) v(x1.xanalog.ic2) v(x1.xanalog.xcore.upx) v(x1.xanalog.xcore.upg)
tran 2n 20u
let last = length(v(vout)) - 1
let vfinal = v(vout)[last]
echo "vout_final_v = $&vfinal"
write mismatch_probe.raw all
.endc
.end
