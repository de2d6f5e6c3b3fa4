manrail model_line: Verilog-A model, VIN 1.5 to 1.95 V in 1 us and back at 5 mA
.include "@HEADER@"

Vin vin 0 pwl(0 1.5 12u 1.5 13u 1.95 18u 1.95 19u 1.5)
Nmodel vin vout 0 vg manrail_fit
.nodeset v(vout)=@VSET@ v(vg)=@VG_START@
.model manrail_fit manrail
@PARAMETERS@

* load leg of the tran bench with the switched leg on throughout
@LOAD@

.control
pre_osdi @OSDI@
set num_threads=1
save v(vout) v(vin) i(vsense)
tran 2n 24u
write model_line.raw v(vout) v(vin) i(vsense)
.endc
.end
