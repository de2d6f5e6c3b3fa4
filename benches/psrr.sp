manrail psrr: rejection of VIN ripple at VOUT with {iload} and 200 pF, loop closed, operating point from a wake-up transient
.include ../spice/manrail.spice

.param iload=100u cload=200p
.param ns_vout=0 ns_vs3=0 ns_vg=0 ns_na=0 ns_vset=0 ns_upg=0 ns_upd=0 ns_dng=0 ns_dnd=0
.param ns_nb2=0 ns_b=0 ns_n0=0 ns_pd=0 ns_tail=0 ns_d1=0 ns_x=0

Vin vin 0 dc {vdd} ac 1
Vref vref_source 0 1.2
Rref vref_source vref 10k

* Sequencer levels after READY, with the wake-up order in the transient. The DC
* values are the settled ones, so the .op after the transient sees a running core.
* The lines that sit at VIN carry the ripple too, as the sequencer's outputs do.
Vbias bias_source 0 dc {vdd} ac 1 pwl(0 0 0.3u 0 0.301u {vdd})
Vbias_n bias_n_source 0 dc 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
Vcore core_source 0 dc {vdd} ac 1 pwl(0 0 1u 0 1.001u {vdd})
Vcore_n core_n_source 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vhold hold_source 0 dc 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
Vhold_n hold_n_source 0 dc {vdd} ac 1 pwl(0 0 5u 0 5.001u {vdd})
Vstart start_source 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0)
Vstart_n start_n_source 0 dc {vdd} ac 1 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
Rbias bias_source bias_en 1k
Rbias_n bias_n_source bias_en_n 1k
Rcore core_source core_en 1k
Rcore_n core_n_source core_en_n 1k
Rhold hold_source hold 1k
Rhold_n hold_n_source hold_n 1k
Rstart start_source start 1k
Rstart_n start_n_source start_n 1k

x1 vin 0 vout vout vref vs3 vs3 bias_en bias_en_n core_en core_en_n hold hold_n start start_n manrail_analog

Cload vout 0 {cload}
Rload vout 0 {1.2/iload}

.nodeset v(vout)={ns_vout} v(vs3)={ns_vs3} v(x1.xcore.vg)={ns_vg} v(x1.xcore.na)={ns_na}
.nodeset v(x1.xcore.vset)={ns_vset} v(x1.xcore.upg)={ns_upg} v(x1.xcore.upd)={ns_upd}
.nodeset v(x1.xcore.dng)={ns_dng} v(x1.xcore.dnd)={ns_dnd} v(x1.xcore.nb2)={ns_nb2}
.nodeset v(x1.xbias.b)={ns_b} v(x1.xbias.n0)={ns_n0} v(x1.xbias.pd)={ns_pd}
.nodeset v(x1.xvset.tail)={ns_tail} v(x1.xvset.d1)={ns_d1} v(x1.xvset.x)={ns_x}

.control
set num_threads=1
set nodes = ( vout vs3 x1.xcore.vg x1.xcore.na x1.xcore.vset x1.xcore.upg x1.xcore.upd x1.xcore.dng x1.xcore.dnd x1.xcore.nb2 x1.xbias.b x1.xbias.n0 x1.xbias.pd x1.xvset.tail x1.xvset.d1 x1.xvset.x )
set names = ( ns_vout ns_vs3 ns_vg ns_na ns_vset ns_upg ns_upd ns_dng ns_dnd ns_nb2 ns_b ns_n0 ns_pd ns_tail ns_d1 ns_x )

* wake-up transient
tran 5n 16u 0 20n
let last = length(v(vout)) - 1
let vout_tran = v(vout)[last]
set vout_tran_text = "$&vout_tran"
let k = 0
foreach node $nodes
  let value = v($node)[last]
  let k = k + 1
  set name = $names[$&k]
  alterparam $name = $&value
end
reset

* operating point, checked before anything is reported
op
let vout_op = v(vout)
let bias_current = abs(@m.x1.xbias.xmb.msky130_fd_pr__pfet_01v8_lvt[id])
echo "vout_tran_v = $vout_tran_text"
echo "vout_op_v = $&vout_op"
let bias_ua = bias_current*1e6
echo "bias_current_ua = $&bias_ua"
let vout_tran = $vout_tran_text
if abs(vout_op - 1.2) > 0.024 or abs(vout_tran - 1.2) > 0.024
  echo "ERROR: VOUT is not within 2% of 1.2 V at the operating point"
  quit 1
end
if bias_current < 0.5e-6 or bias_current > 1.5e-6
  echo "ERROR: I0 is not within 50% of 1 uA at the operating point"
  quit 1
end

* ripple from VIN to VOUT
ac dec 40 100 100meg
let rejection_db = -db(v(vout)/v(vin))
write psrr.raw v(vout) v(vin) rejection_db

* a failed meas keeps its old value, so preset each one to a value it cannot return
let psrr_1khz = -1e9
let psrr_10khz = -1e9
let psrr_100khz = -1e9
let psrr_1mhz = -1e9
let psrr_10mhz = -1e9
meas ac psrr_1khz find rejection_db at=1e3
meas ac psrr_10khz find rejection_db at=1e4
meas ac psrr_100khz find rejection_db at=1e5
meas ac psrr_1mhz find rejection_db at=1e6
meas ac psrr_10mhz find rejection_db at=1e7
if psrr_1khz < -1e8 or psrr_10khz < -1e8 or psrr_100khz < -1e8 or psrr_1mhz < -1e8 or psrr_10mhz < -1e8
  echo "ERROR: a rejection figure was not found in the sweep"
  quit 1
end
let worst = vecmin(rejection_db)
echo "psrr_1khz_db = $&psrr_1khz"
echo "psrr_10khz_db = $&psrr_10khz"
echo "psrr_100khz_db = $&psrr_100khz"
echo "psrr_1mhz_db = $&psrr_1mhz"
echo "psrr_10mhz_db = $&psrr_10mhz"
echo "psrr_worst_db = $&worst"
quit 0
.endc
.end
