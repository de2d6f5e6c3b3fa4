manrail model_step: Verilog-A model, 0.1 to 5 mA load step into 200 pF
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
save v(vout) i(vsense) v(vg)
tran @TRAN@
write model_step.raw v(vout) i(vsense) v(vg)
.endc
.end
