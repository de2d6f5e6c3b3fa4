manrail_core VIN current in shutdown, bias off and VOUT held at 0 V by the load
.param ibias=1u idnb=0.97u

vin vin 0 {vdd}
vs3 vs3 0 0

* bias references floating at zero current
ifix vin ifix 0
iup vin iup 0
ic2 vin ic2 0
idn idn 0 0

* sequencer levels with EN low
vcoreen coreen 0 0
vcoreenn coreenn 0 {vdd}
vhold hold 0 {vdd}
vholdn holdn 0 0
vstart start 0 0
vstartn startn 0 {vdd}

xcore vin 0 vout vout vs3 ifix iup idn ic2 coreen coreenn hold holdn start startn manrail_core

cl vout 0 200p
xrstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=250

.control
set num_threads=1
op
let i_off_na = -i(vin)*1e9
let v_out_mv = v(vout)*1e3
echo "i_off_na = $&i_off_na"
echo "vout_off_mv = $&v_out_mv"
.endc
.end
