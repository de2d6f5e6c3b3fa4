manrail core_idle: core alone at 0.1 mA, idle currents of the VG drivers after the release (development deck, --schematic)

* supplies
Vin vin 0 {vdd}
Vs3 vs3_source 0 1.2
XRs3 vs3_source vs3 sky130_fd_pr__res_generic_po w=2 l=4

* bias: one 1 uA reference into kit mirrors, on from 0.3 us
Iref pref 0 pwl(0 0 0.3u 0 0.31u 1u)
XPREF pref pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFIX ifix pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUP iup pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 ic2 pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDN nref pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDN idn nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sequencer levels through 1 kohm with 1 ns edges
Vcoreen coreen_s 0 pwl(0 0 1u 0 1.001u {vdd})
Vcoreenn coreenn_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vhold hold_s 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
Vholdn holdn_s 0 pwl(0 0 5u 0 5.001u {vdd})
Vstart start_s 0 pwl(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0)
Vstartn startn_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
Rcoreen coreen_s coreen 1k
Rcoreenn coreenn_s coreenn 1k
Rhold hold_s hold 1k
Rholdn holdn_s holdn 1k
Rstart start_s start 1k
Rstartn startn_s startn 1k

xcore vin 0 vout vout vs3 ifix iup idn ic2 coreen coreenn hold holdn start startn manrail_core

* load: 200 pF and the tran bench's static leg
Cload vout 0 200p
XRstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=235

.control
set num_threads=1
save v(vout) v(xcore.ndb) v(xcore.nub) v(xcore.vg) @m.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmhs.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmls.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xmc2.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmdbk.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xmux.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n 10u
* a failed meas keeps its old value, so each starts where no run can land
let vpp = -1e9
let vout_v = -1e9
let ndb_v = -1e9
let nub_v = -1e9
let mdbs_a = -1e9
let mubs_a = -1e9
let mhs_a = -1e9
let mls_a = -1e9
let mup3_a = -1e9
let mc2_a = -1e9
let mdb_a = -1e9
let mdbk_a = -1e9
let mux_a = -1e9
let mubk_a = -1e9
meas tran vpp pp v(vout) from=9u to=10u
meas tran vout_v avg v(vout) from=9u to=10u
meas tran ndb_v avg v(xcore.ndb) from=9u to=10u
meas tran nub_v avg v(xcore.nub) from=9u to=10u
meas tran mdbs_a avg @m.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id] from=9u to=10u
meas tran mubs_a avg @m.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] from=9u to=10u
meas tran mhs_a avg @m.xcore.xmhs.msky130_fd_pr__pfet_01v8[id] from=9u to=10u
meas tran mls_a avg @m.xcore.xmls.msky130_fd_pr__nfet_01v8[id] from=9u to=10u
meas tran mup3_a avg @m.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[id] from=9u to=10u
meas tran mc2_a avg @m.xcore.xmc2.msky130_fd_pr__nfet_01v8[id] from=9u to=10u
meas tran mdb_a avg @m.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[id] from=9u to=10u
meas tran mdbk_a avg @m.xcore.xmdbk.msky130_fd_pr__nfet_01v8[id] from=9u to=10u
meas tran mux_a avg @m.xcore.xmux.msky130_fd_pr__nfet_01v8[id] from=9u to=10u
meas tran mubk_a avg @m.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[id] from=9u to=10u
if (vpp lt -1e8) | (vout_v lt -1e8) | (ndb_v lt -1e8) | (nub_v lt -1e8) | (mdbs_a lt -1e8) | (mubs_a lt -1e8) | (mhs_a lt -1e8) | (mls_a lt -1e8) | (mup3_a lt -1e8) | (mc2_a lt -1e8) | (mdb_a lt -1e8) | (mdbk_a lt -1e8) | (mux_a lt -1e8) | (mubk_a lt -1e8)
  echo "ERROR: a measurement found no point"
  quit 1
end
let vpp_mv = vpp*1e3
echo "vout_pp_mv = $&vpp_mv"
echo "vout_idle_v = $&vout_v"
.endc
.end
