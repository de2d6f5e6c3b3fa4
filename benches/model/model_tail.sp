manrail model_tail: Verilog-A model, 0.1 to 5 mA and back, 200 us of settling after the release
.include "@HEADER@"

Vin vin 0 @VDD@
Nmodel vin vout 0 vg manrail_fit
.nodeset v(vout)=@VSET@ v(vg)=@VG_START@
.model manrail_fit manrail
@PARAMETERS@

@LOAD@

.control
pre_osdi @OSDI@
set num_threads=1
save v(vout) i(vsense)
tran 2n 210u 0 20n
write model_tail.raw v(vout) i(vsense)
.endc
.end
