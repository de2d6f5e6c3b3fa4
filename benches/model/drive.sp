manrail model drive: gate current while VSNS sweeps up and back at the light and heavy gate levels, gate capacitance
.include "@HEADER@"
.include "@NETLIST@"

@FIXTURE@

* a slow transient in place of a dc sweep, as in the pass deck
@CORE@
Vout vout 0 1.2
Vsns vsns 0 pwl(
@SENSE@
+ )
Vg xcore.vg 0 dc @VG_LIGHT@ ac 1 pwl(
@GATE@
+ )

.control
set num_threads=1
save i(vg) i(vout) v(vsns) v(xcore.vg)

* 10 MHz keeps the conductances of the drive small against the gate capacitance
ac lin 1 10meg 10meg
write gate.raw i(vg) i(vout)

tran 5n @STOP@ 0 30n
write drive.raw i(vg) v(vsns) v(xcore.vg)
.endc
.end
