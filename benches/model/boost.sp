manrail model boost: gate current and the stages' coupled nodes while VSNS ramps at fixed rates, VG and VOUT held
.include "@HEADER@"
.include "@NETLIST@"

@FIXTURE@

@CORE@
Vout vout 0 1.2
Vsns vsns 0 pwl(
@RAMPS@
+ )
Vg xcore.vg 0 @VG_LIGHT@

.control
set num_threads=1
save i(vg) v(vsns) v(xcore.sgd) v(xcore.upx) v(xcore.dng)
tran 1n @STOP@
write boost.raw i(vg) v(vsns) v(xcore.sgd) v(xcore.upx) v(xcore.dng)
.endc
.end
