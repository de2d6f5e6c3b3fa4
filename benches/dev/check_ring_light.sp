manrail ring check: 0.1 mA step on 0.1 mA into 200 pF, loop closed at VSNS, from the settled operating point
.include @ROOT@/spice/manrail.spice

.param iload=100u cload=200p istep=0 on=0
.param ns_vout=0 ns_vs3=0 ns_vg=0 ns_na=0 ns_vset=0 ns_upg=0 ns_upd=0 ns_dng=0 ns_dnd=0
.param ns_nb2=0 ns_b=0 ns_n0=0 ns_pd=0 ns_tail=0 ns_d1=0 ns_x=0 ns_z=0

Vin vin 0 {vdd}
Vref vref_source 0 1.2
Rref vref_source vref 10k

* sequencer levels
* With on = 0 they follow the wake-up order. The second run sets on = 1, so they hold
* their settled levels from time zero and the transient starts at the operating point.
Vbias bias_source 0 pwl(0 {on*vdd} 0.3u {on*vdd} 0.301u {vdd})
Vbias_n bias_n_source 0 pwl(0 {(1-on)*vdd} 0.3u {(1-on)*vdd} 0.301u 0)
Vcore core_source 0 pwl(0 {on*vdd} 1u {on*vdd} 1.001u {vdd})
Vcore_n core_n_source 0 pwl(0 {(1-on)*vdd} 1u {(1-on)*vdd} 1.001u 0)
Vhold hold_source 0 pwl(0 {(1-on)*vdd} 5u {(1-on)*vdd} 5.001u 0)
Vhold_n hold_n_source 0 pwl(0 {on*vdd} 5u {on*vdd} 5.001u {vdd})
Vstart start_source 0 pwl(0 0 1u 0 1.001u {(1-on)*vdd} 5u {(1-on)*vdd} 5.001u 0)
Vstart_n start_n_source 0 pwl(0 {vdd} 1u {vdd} 1.001u {on*vdd} 5u {on*vdd} 5.001u {vdd})
Rbias bias_source bias_en 1k
Rbias_n bias_n_source bias_en_n 1k
Rcore core_source core_en 1k
Rcore_n core_n_source core_en_n 1k
Rhold hold_source hold 1k
Rhold_n hold_n_source hold_n 1k
Rstart start_source start 1k
Rstart_n start_n_source start_n 1k

x1 vin 0 vout vout vref vs3 vs3 bias_en bias_en_n core_en core_en_n hold hold_n start start_n manrail_analog

* load and step
Cload vout 0 {cload}
Rload vout 0 {1.2/iload}
Istep vout 0 pwl(0 0 1u 0 1.01u {istep} 4u {istep} 4.01u 0)

.nodeset v(vout)={ns_vout} v(vs3)={ns_vs3} v(x1.xcore.vg)={ns_vg} v(x1.xcore.na)={ns_na}
.nodeset v(x1.xcore.vset)={ns_vset} v(x1.xcore.upg)={ns_upg} v(x1.xcore.upd)={ns_upd}
.nodeset v(x1.xcore.dng)={ns_dng} v(x1.xcore.dnd)={ns_dnd} v(x1.xcore.nb2)={ns_nb2}
.nodeset v(x1.xbias.b)={ns_b} v(x1.xbias.n0)={ns_n0} v(x1.xbias.pd)={ns_pd}
.nodeset v(x1.xvset.tail)={ns_tail} v(x1.xvset.d1)={ns_d1} v(x1.xvset.x)={ns_x} v(x1.xvset.z)={ns_z}

.control
set num_threads=1
set nodes = ( vout vs3 x1.xcore.vg x1.xcore.na x1.xcore.vset x1.xcore.upg x1.xcore.upd x1.xcore.dng x1.xcore.dnd x1.xcore.nb2 x1.xbias.b x1.xbias.n0 x1.xbias.pd x1.xvset.tail x1.xvset.d1 x1.xvset.x x1.xvset.z )
set names = ( ns_vout ns_vs3 ns_vg ns_na ns_vset ns_upg ns_upd ns_dng ns_dnd ns_nb2 ns_b ns_n0 ns_pd ns_tail ns_d1 ns_x ns_z )

* wake-up transient for the nodesets
tran 5n 16u 0 20n
let last = length(v(vout)) - 1
let vout_wake = v(vout)[last]
echo "vout_wake_v = $&vout_wake"
let k = 0
foreach node $nodes
  let value = v($node)[last]
  let k = k + 1
  set name = $names[$&k]
  alterparam $name = $&value
end
alterparam on = 1
alterparam istep = 100u
reset

* step from the operating point
* The response is a few mV at most, so the tolerances are tightened well below the
* defaults, which would allow about 1 mV of error on VOUT.
option reltol=1e-5 vntol=1e-9 abstol=1e-14
tran 0.2n 7u 0 0.5n
let vout_start = v(vout)[0]
echo "vout_start_v = $&vout_start"
write ring.raw v(vout) v(x1.xcore.vg)
quit 0
.endc
.end
