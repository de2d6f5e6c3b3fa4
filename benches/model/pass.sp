manrail model pass: MP's drain current against VG at five VOUT levels
.include "@HEADER@"
.include "@NETLIST@"

@FIXTURE@

* VOUT, VSNS and VG held, so VOUT's current is MP's alone
@CORE@
Vout vout 0 1.2
Vsns vsns 0 1.2
Vg xcore.vg 0 @VDD@

.control
set num_threads=1
save i(vout) v(vout) v(xcore.vg)
dc vg @VG_LOW@ @VDD@ 5m vout 1.0 1.4 0.1
write pass.raw i(vout) v(vout) v(xcore.vg)
.endc
.end
