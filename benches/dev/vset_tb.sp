vset_loop: control-voltage amplifier, loop broken between VS3 and FB

.param vref_v=1.2
.param iamp_a=1u
.param i0_a=1u
.param wmc=40

* nodesets from the settled transient
.param ns_out=0 ns_vset=0 ns_tail=0 ns_d1=0 ns_x=0 ns_iamp=0 ns_nref=0
.nodeset v(out)={ns_out} v(fb)={ns_out} v(vset)={ns_vset} v(xvset.tail)={ns_tail}
.nodeset v(xvset.d1)={ns_d1} v(xvset.x)={ns_x} v(iamp)={ns_iamp}
.nodeset v(nref)={ns_nref}

* supply and reference
VVIN VIN 0 dc {vdd} pwl(0 0 1u {vdd})
VVREF VREFS 0 dc {vref_v} pwl(0 0 1u {vref_v})
RVREF VREFS VREF 10k

* enable through logic-like source resistance
VEN ENS 0 dc {vdd} pwl(0 0 2u 0 2.02u {vdd})
VENN ENNS 0 dc 0 pwl(0 0 1u {vdd} 2u {vdd} 2.02u 0)
REN ENS BIAS_EN 1k
RENN ENNS BIAS_EN_N 1k
CEN BIAS_EN 0 5f
CENN BIAS_EN_N 0 5f

* bias block stand-in
IIAMP VIN IAMP dc {iamp_a} pwl(0 0 2u 0 2.1u {iamp_a})

* amplifier
VAMP VIN VINAMP 0
XVSET VINAMP 0 VREF FB OUT IAMP BIAS_EN BIAS_EN_N manrail_vset

* loop break
VBRK FB OUT dc 0 ac 0
IINJ 0 OUT dc 0 ac 0

* core stand-in
* MC3 diode with its I0 mirror sink, and MC1 for the gate load on VSET
IIFIX VIN NREF dc {i0_a} pwl(0 0 2u 0 2.1u {i0_a})
XMSREF NREF NREF 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK VSET NREF 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 VSET VSET OUT OUT sky130_fd_pr__pfet_01v8 w={wmc} l=1 nf=4 ad={wmc*0.29/2} as={wmc*0.29*3/4} pd={wmc/2+2*0.29*2} ps={wmc*3/4+3*0.29*2}
XMC1 NA VSET VSNS VSNS sky130_fd_pr__pfet_01v8 w={wmc} l=1 nf=4 ad={wmc*0.29/2} as={wmc*0.29*3/4} pd={wmc/2+2*0.29*2} ps={wmc*3/4+3*0.29*2}
VVSNS VSNS 0 dc {vref_v} pwl(0 0 1u {vref_v})
VNA NA 0 0.4
* estimated wire load, VSET route to MC1 and MC3
CWVSET VSET 0 0.2p
* estimated wire load, VS3 route from the amplifier to the core
CWOUT OUT 0 0.1p

.control
set num_threads=1
set tsettle=40u
save v(out) v(vset) v(xvset.tail) v(xvset.d1) v(xvset.x) v(iamp) v(nref)

* settle from the all-off state
tran 10n $tsettle uic
meas tran ns_out_v find v(out) at=$tsettle
meas tran ns_vset_v find v(vset) at=$tsettle
meas tran ns_tail_v find v(xvset.tail) at=$tsettle
meas tran ns_d1_v find v(xvset.d1) at=$tsettle
meas tran ns_x_v find v(xvset.x) at=$tsettle
meas tran ns_iamp_v find v(iamp) at=$tsettle
meas tran ns_nref_v find v(nref) at=$tsettle

alterparam ns_out=$&ns_out_v
alterparam ns_vset=$&ns_vset_v
alterparam ns_tail=$&ns_tail_v
alterparam ns_d1=$&ns_d1_v
alterparam ns_x=$&ns_x_v
alterparam ns_iamp=$&ns_iamp_v
alterparam ns_nref=$&ns_nref_v
reset

* operating point
op
let vs3 = v(out)
let vref_target = v(vrefs)
let vs3_error = vs3 - vref_target
if abs(vs3_error) > 0.02*vref_target
  echo "ERROR: operating point off, VS3 = $&vs3 V against VREF = $&vref_target V"
  quit 1
end
let vds_a = @m.xvset.xminn.msky130_fd_pr__nfet_01v8[vds] - @m.xvset.xminn.msky130_fd_pr__nfet_01v8[vdsat]
let vds_b = @m.xvset.xminp.msky130_fd_pr__nfet_01v8[vds] - @m.xvset.xminp.msky130_fd_pr__nfet_01v8[vdsat]
let pair_vds_margin = vds_a
if vds_b < vds_a
  let pair_vds_margin = vds_b
end
let amp_current = i(vamp)
print v(xvset.tail) v(xvset.d1) v(xvset.x) v(vset) vds_a vds_b
set vs3_text = "$&vs3"
let vs3_error_mv = 1000*vs3_error
set vs3_error_text = "$&vs3_error_mv"
set margin_text = "$&pair_vds_margin"
let amp_current_ua = 1e6*amp_current
set current_text = "$&amp_current_ua"

* Tian loop break: voltage injection, then current injection
alter @vbrk[acmag]=1
ac dec 50 1 1g
set vrun = $curplot
alter @vbrk[acmag]=0
alter @iinj[acmag]=1
ac dec 50 1 1g
set irun = $curplot
let tv = -{$vrun}.v(out)/{$vrun}.v(fb)
let ib = -{$irun}.i(vbrk)
let ti = (1 - ib)/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let npoints = length(loop_db)
if loop_db[0] < 0 or loop_db[npoints - 1] > 0
  echo "ERROR: loop gain never crosses 0 dB"
  quit 1
end

* a failed meas keeps the old value, so preset values it cannot return
let unity_gain_hz = -1
let phase_at_unity = 1e9
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_gain_hz
if unity_gain_hz <= 0 or phase_at_unity > 1e8
  echo "ERROR: no 0 dB crossing found in the loop gain"
  quit 1
end
let phase_margin = 180 + phase_at_unity
let unity_gain_mhz = unity_gain_hz/1e6
let dc_gain = loop_db[0]

echo
echo "phase_margin_deg = $&phase_margin"
echo "dc_gain_db = $&dc_gain"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "vs3_v = $vs3_text"
echo "vs3_error_mv = $vs3_error_text"
echo "pair_vds_margin_v = $margin_text"
echo "amp_vin_current_ua = $current_text"
quit
.endc
.end
