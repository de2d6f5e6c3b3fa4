manrail model pass: MP's drain current while VG sweeps down and back at three VOUT levels
.include "@HEADER@"
.include "@NETLIST@"

@FIXTURE@

* VOUT, VSNS and VG held, so VOUT's current is MP's alone. The sweep is a slow
* transient, because a dc sweep of this fixture needs gmin stepping at every point.
@CORE@
Vout vout 0 pwl(
@VOUT@
+ )
Vsns vsns 0 1.2
Vg xcore.vg 0 pwl(
@GATE@
+ )

.control
set num_threads=1
save i(vout) v(vout) v(xcore.vg)
tran 5n @STOP@ 0 20n
write pass.raw i(vout) v(vout) v(xcore.vg)
.endc
.end
