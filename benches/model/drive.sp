manrail model drive: gate current against VSNS at the light and heavy gate levels, gate capacitance
.include "@HEADER@"
.include "@NETLIST@"

@FIXTURE@

@CORE@
Vout vout 0 1.2
Vsns vsns 0 1.2
Vg xcore.vg 0 dc @VG_LIGHT@ ac 1

.control
set num_threads=1
save i(vg) i(vout) v(vsns) v(xcore.vg)

* static drive, the capacitors open
dc vsns 0.9 1.5 2m vg @VG_HEAVY@ @VG_LIGHT@ @VG_STEP@
write drive.raw i(vg) v(vsns) v(xcore.vg)

* 10 MHz keeps the conductances of the drive small against the gate capacitance
ac lin 1 10meg 10meg
write gate.raw i(vg) i(vout)
.endc
.end
