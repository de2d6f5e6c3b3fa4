manrail transistor_step: core alone, 0.1 to 5 mA load step into 200 pF
.include "@HEADER@"
.include "@NETLIST@"

@CIRCUIT@

.control
set num_threads=1
save v(vout) i(vsense) v(xcore.vg)
tran @TRAN@
write transistor_step.raw v(vout) i(vsense) v(xcore.vg)
.endc
.end
