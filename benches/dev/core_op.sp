manrail core_op: operating points of the gate drive at 0.1 and 5 mA, regulator without the sequencer (development deck)
.include ../../spice/manrail.spice

* supply and control levels
* Control lines change on the sequencer's counts (1, 8 and 48 at 10 MHz after EN
* at 0.5 us) with 1 ns edges.
.param t_bias=0.75u t_core=1.45u t_release=5.45u
Vin vin 0 {vdd}
Vbias bias_source 0 pwl(0 0 {t_bias} 0 {t_bias+1n} {vdd})
Vbias_n bias_n_source 0 pwl(0 {vdd} {t_bias} {vdd} {t_bias+1n} 0)
Vcore core_source 0 pwl(0 0 {t_core} 0 {t_core+1n} {vdd})
Vcore_n core_n_source 0 pwl(0 {vdd} {t_core} {vdd} {t_core+1n} 0)
Vhold hold_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
Vhold_n hold_n_source 0 pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
Vstart start_source 0 pwl(0 0 {t_core} 0 {t_core+1n} {vdd} {t_release} {vdd} {t_release+1n} 0)
Vstart_n start_n_source 0 pwl(0 {vdd} {t_core} {vdd} {t_core+1n} 0 {t_release} 0 {t_release+1n} {vdd})
Rbias bias_source bias_en 1k
Rbias_n bias_n_source bias_en_n 1k
Rcore core_source core_en 1k
Rcore_n core_n_source core_en_n 1k
Rhold hold_source hold 1k
Rhold_n hold_n_source hold_n 1k
Rstart start_source start 1k
Rstart_n start_n_source start_n 1k

Vref vref_source 0 1.2
Rref vref_source vref 10k

x1 vin 0 vout vout vref vs3 vs3 bias_en bias_en_n core_en core_en_n hold hold_n start start_n manrail_analog

* load leg of the tran bench, 100 ns gate edges at 10 and 14 us
Cload vout 0 200p
XRstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=235
Vsense vout step_top 0
XRstep step_top step_mid sky130_fd_pr__res_generic_po w=5 l=20
XMstep step_mid step_gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.38 as=6.38 pd=86 ps=86
Vstep step_source 0 pwl(0 0 10u 0 10.1u {vdd} 14u {vdd} 14.1u 0)
Rstep step_source step_gate 1k

.option method=gear
.control
set num_threads=1
save v(vout) i(vin) i(vsense) @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[id] @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[gm] @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[gds] @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[cgg] @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[vth] @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[gm] @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[gds] @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[cgg] @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[vth] @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[gm] @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[gds] @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[cgg] @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[vth] @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[gm] @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[gds] @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[cgg] @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[vth] @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[gm] @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[gds] @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[cgg] @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[vth] @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[gm] @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[gds] @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[cgg] @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[vth] @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[gm] @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[gds] @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[cgg] @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[vth] @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[id] @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[gm] @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[gds] @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[cgg] @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[vth] @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[id] @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[gm] @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[gds] @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[cgg] @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[vth] @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[gm] @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[gds] @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[cgg] @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[vth] @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[gm] @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[gds] @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[cgg] @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[vth] @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[gm] @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[gds] @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[cgg] @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[vth] @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[id] @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[gm] @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[gds] @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[cgg] @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[vth] @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[gm] @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[gds] @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[cgg] @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[vth] @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[vth] @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[gm] @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[gds] @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[cgg] @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[vth]
tran 2n 14u
let i1 = length(time) - 1
meas tran l__m_x1_xcore_xmp_msky130_fd_pr__pfet_01v8_id_ find @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmp_msky130_fd_pr__pfet_01v8_id_ find @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmp_msky130_fd_pr__pfet_01v8_gm_ find @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmp_msky130_fd_pr__pfet_01v8_gm_ find @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmp_msky130_fd_pr__pfet_01v8_gds_ find @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmp_msky130_fd_pr__pfet_01v8_gds_ find @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmp_msky130_fd_pr__pfet_01v8_cgg_ find @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmp_msky130_fd_pr__pfet_01v8_cgg_ find @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmp_msky130_fd_pr__pfet_01v8_vth_ find @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmp_msky130_fd_pr__pfet_01v8_vth_ find @m.x1.xcore.xmp.msky130_fd_pr__pfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmc1_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] at=9.9u
meas tran h__m_x1_xcore_xmc1_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] at=13.9u
meas tran l__m_x1_xcore_xmc1_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[gm] at=9.9u
meas tran h__m_x1_xcore_xmc1_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[gm] at=13.9u
meas tran l__m_x1_xcore_xmc1_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[gds] at=9.9u
meas tran h__m_x1_xcore_xmc1_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[gds] at=13.9u
meas tran l__m_x1_xcore_xmc1_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[cgg] at=9.9u
meas tran h__m_x1_xcore_xmc1_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[cgg] at=13.9u
meas tran l__m_x1_xcore_xmc1_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[vth] at=9.9u
meas tran h__m_x1_xcore_xmc1_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[vth] at=13.9u
meas tran l__m_x1_xcore_xmc3_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[id] at=9.9u
meas tran h__m_x1_xcore_xmc3_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[id] at=13.9u
meas tran l__m_x1_xcore_xmc3_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[gm] at=9.9u
meas tran h__m_x1_xcore_xmc3_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[gm] at=13.9u
meas tran l__m_x1_xcore_xmc3_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[gds] at=9.9u
meas tran h__m_x1_xcore_xmc3_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[gds] at=13.9u
meas tran l__m_x1_xcore_xmc3_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[cgg] at=9.9u
meas tran h__m_x1_xcore_xmc3_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[cgg] at=13.9u
meas tran l__m_x1_xcore_xmc3_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[vth] at=9.9u
meas tran h__m_x1_xcore_xmc3_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmc3.msky130_fd_pr__pfet_01v8_lvt[vth] at=13.9u
meas tran l__m_x1_xcore_xmc2_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmc2_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmc2_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmc2_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmc2_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmc2_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmc2_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmc2_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmc2_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmc2_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmc2.msky130_fd_pr__nfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmup3_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[id] at=9.9u
meas tran h__m_x1_xcore_xmup3_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[id] at=13.9u
meas tran l__m_x1_xcore_xmup3_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[gm] at=9.9u
meas tran h__m_x1_xcore_xmup3_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[gm] at=13.9u
meas tran l__m_x1_xcore_xmup3_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[gds] at=9.9u
meas tran h__m_x1_xcore_xmup3_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[gds] at=13.9u
meas tran l__m_x1_xcore_xmup3_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[cgg] at=9.9u
meas tran h__m_x1_xcore_xmup3_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[cgg] at=13.9u
meas tran l__m_x1_xcore_xmup3_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[vth] at=9.9u
meas tran h__m_x1_xcore_xmup3_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmup3.msky130_fd_pr__pfet_01v8_lvt[vth] at=13.9u
meas tran l__m_x1_xcore_xmdn3_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmdn3_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmdn3_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmdn3_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmdn3_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmdn3_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmdn3_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmdn3_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmdn3_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmdn3_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmdn3.msky130_fd_pr__nfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmfix1_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmfix1_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmfix1_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmfix1_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmfix1_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmfix1_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmfix1_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmfix1_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmfix1_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmfix1_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmfix1.msky130_fd_pr__nfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmdbs_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmdbs_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmdbs_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmdbs_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmdbs_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmdbs_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmdbs_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmdbs_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmdbs_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmdbs_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmubs_msky130_fd_pr__pfet_01v8_id_ find @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmubs_msky130_fd_pr__pfet_01v8_id_ find @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmubs_msky130_fd_pr__pfet_01v8_gm_ find @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmubs_msky130_fd_pr__pfet_01v8_gm_ find @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmubs_msky130_fd_pr__pfet_01v8_gds_ find @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmubs_msky130_fd_pr__pfet_01v8_gds_ find @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmubs_msky130_fd_pr__pfet_01v8_cgg_ find @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmubs_msky130_fd_pr__pfet_01v8_cgg_ find @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmubs_msky130_fd_pr__pfet_01v8_vth_ find @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmubs_msky130_fd_pr__pfet_01v8_vth_ find @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmls_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmls_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmls_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmls_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmls_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmls_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmls_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmls_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmls_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmls_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmhs_msky130_fd_pr__pfet_01v8_id_ find @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmhs_msky130_fd_pr__pfet_01v8_id_ find @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmhs_msky130_fd_pr__pfet_01v8_gm_ find @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmhs_msky130_fd_pr__pfet_01v8_gm_ find @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmhs_msky130_fd_pr__pfet_01v8_gds_ find @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmhs_msky130_fd_pr__pfet_01v8_gds_ find @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmhs_msky130_fd_pr__pfet_01v8_cgg_ find @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmhs_msky130_fd_pr__pfet_01v8_cgg_ find @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmhs_msky130_fd_pr__pfet_01v8_vth_ find @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmhs_msky130_fd_pr__pfet_01v8_vth_ find @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xspg_msky130_fd_pr__pfet_01v8_id_ find @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xspg_msky130_fd_pr__pfet_01v8_id_ find @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xspg_msky130_fd_pr__pfet_01v8_gm_ find @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xspg_msky130_fd_pr__pfet_01v8_gm_ find @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xspg_msky130_fd_pr__pfet_01v8_gds_ find @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xspg_msky130_fd_pr__pfet_01v8_gds_ find @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xspg_msky130_fd_pr__pfet_01v8_cgg_ find @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xspg_msky130_fd_pr__pfet_01v8_cgg_ find @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xspg_msky130_fd_pr__pfet_01v8_vth_ find @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xspg_msky130_fd_pr__pfet_01v8_vth_ find @m.x1.xcore.xspg.msky130_fd_pr__pfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmdb_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[id] at=9.9u
meas tran h__m_x1_xcore_xmdb_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[id] at=13.9u
meas tran l__m_x1_xcore_xmdb_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[gm] at=9.9u
meas tran h__m_x1_xcore_xmdb_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[gm] at=13.9u
meas tran l__m_x1_xcore_xmdb_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[gds] at=9.9u
meas tran h__m_x1_xcore_xmdb_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[gds] at=13.9u
meas tran l__m_x1_xcore_xmdb_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[cgg] at=9.9u
meas tran h__m_x1_xcore_xmdb_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[cgg] at=13.9u
meas tran l__m_x1_xcore_xmdb_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[vth] at=9.9u
meas tran h__m_x1_xcore_xmdb_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmdb.msky130_fd_pr__pfet_01v8_lvt[vth] at=13.9u
meas tran l__m_x1_xcore_xmdbk_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmdbk_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmdbk_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmdbk_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmdbk_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmdbk_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmdbk_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmdbk_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmdbk_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmdbk_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmdbk.msky130_fd_pr__nfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmux_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmux_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmux_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmux_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmux_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmux_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmux_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmux_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmux_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmux_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmux.msky130_fd_pr__nfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmubk_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[id] at=9.9u
meas tran h__m_x1_xcore_xmubk_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[id] at=13.9u
meas tran l__m_x1_xcore_xmubk_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[gm] at=9.9u
meas tran h__m_x1_xcore_xmubk_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[gm] at=13.9u
meas tran l__m_x1_xcore_xmubk_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[gds] at=9.9u
meas tran h__m_x1_xcore_xmubk_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[gds] at=13.9u
meas tran l__m_x1_xcore_xmubk_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[cgg] at=9.9u
meas tran h__m_x1_xcore_xmubk_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[cgg] at=13.9u
meas tran l__m_x1_xcore_xmubk_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[vth] at=9.9u
meas tran h__m_x1_xcore_xmubk_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmubk.msky130_fd_pr__pfet_01v8_lvt[vth] at=13.9u
meas tran l__m_x1_xcore_xmgd_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmgd_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmgd_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmgd_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmgd_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmgd_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmgd_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmgd_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmgd_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmgd_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmgd.msky130_fd_pr__nfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmld_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[id] at=9.9u
meas tran h__m_x1_xcore_xmld_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[id] at=13.9u
meas tran l__m_x1_xcore_xmld_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[gm] at=9.9u
meas tran h__m_x1_xcore_xmld_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[gm] at=13.9u
meas tran l__m_x1_xcore_xmld_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[gds] at=9.9u
meas tran h__m_x1_xcore_xmld_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[gds] at=13.9u
meas tran l__m_x1_xcore_xmld_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[cgg] at=9.9u
meas tran h__m_x1_xcore_xmld_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[cgg] at=13.9u
meas tran l__m_x1_xcore_xmld_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[vth] at=9.9u
meas tran h__m_x1_xcore_xmld_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmld.msky130_fd_pr__pfet_01v8_lvt[vth] at=13.9u
meas tran l__m_x1_xcore_xmpr_msky130_fd_pr__pfet_01v8_id_ find @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmpr_msky130_fd_pr__pfet_01v8_id_ find @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmpr_msky130_fd_pr__pfet_01v8_gm_ find @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmpr_msky130_fd_pr__pfet_01v8_gm_ find @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmpr_msky130_fd_pr__pfet_01v8_gds_ find @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmpr_msky130_fd_pr__pfet_01v8_gds_ find @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmpr_msky130_fd_pr__pfet_01v8_cgg_ find @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmpr_msky130_fd_pr__pfet_01v8_cgg_ find @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmpr_msky130_fd_pr__pfet_01v8_vth_ find @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmpr_msky130_fd_pr__pfet_01v8_vth_ find @m.x1.xcore.xmpr.msky130_fd_pr__pfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmwl_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[id] at=9.9u
meas tran h__m_x1_xcore_xmwl_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[id] at=13.9u
meas tran l__m_x1_xcore_xmwl_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[gm] at=9.9u
meas tran h__m_x1_xcore_xmwl_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[gm] at=13.9u
meas tran l__m_x1_xcore_xmwl_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[gds] at=9.9u
meas tran h__m_x1_xcore_xmwl_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[gds] at=13.9u
meas tran l__m_x1_xcore_xmwl_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[cgg] at=9.9u
meas tran h__m_x1_xcore_xmwl_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[cgg] at=13.9u
meas tran l__m_x1_xcore_xmwl_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[vth] at=9.9u
meas tran h__m_x1_xcore_xmwl_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[vth] at=13.9u
meas tran l__m_x1_xcore_xmwh_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[id] at=9.9u
meas tran h__m_x1_xcore_xmwh_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[id] at=13.9u
meas tran l__m_x1_xcore_xmwh_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[gm] at=9.9u
meas tran h__m_x1_xcore_xmwh_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[gm] at=13.9u
meas tran l__m_x1_xcore_xmwh_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[gds] at=9.9u
meas tran h__m_x1_xcore_xmwh_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[gds] at=13.9u
meas tran l__m_x1_xcore_xmwh_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[cgg] at=9.9u
meas tran h__m_x1_xcore_xmwh_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[cgg] at=13.9u
meas tran l__m_x1_xcore_xmwh_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[vth] at=9.9u
meas tran h__m_x1_xcore_xmwh_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[vth] at=13.9u
meas tran l__m_x1_xcore_xmwlp_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[id] at=9.9u
meas tran h__m_x1_xcore_xmwlp_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[id] at=13.9u
meas tran l__m_x1_xcore_xmwlp_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[gm] at=9.9u
meas tran h__m_x1_xcore_xmwlp_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[gm] at=13.9u
meas tran l__m_x1_xcore_xmwlp_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[gds] at=9.9u
meas tran h__m_x1_xcore_xmwlp_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[gds] at=13.9u
meas tran l__m_x1_xcore_xmwlp_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[cgg] at=9.9u
meas tran h__m_x1_xcore_xmwlp_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[cgg] at=13.9u
meas tran l__m_x1_xcore_xmwlp_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[vth] at=9.9u
meas tran h__m_x1_xcore_xmwlp_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmwlp.msky130_fd_pr__pfet_01v8_lvt[vth] at=13.9u
meas tran l__m_x1_xcore_xmwhs_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmwhs_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmwhs_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmwhs_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmwhs_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmwhs_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmwhs_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmwhs_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmwhs_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmwhs_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmwhs.msky130_fd_pr__nfet_01v8[vth] at=13.9u
meas tran l__m_x1_xcore_xmdn1_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[id] at=9.9u
meas tran h__m_x1_xcore_xmdn1_msky130_fd_pr__pfet_01v8_lvt_id_ find @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[id] at=13.9u
meas tran l__m_x1_xcore_xmdn1_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[gm] at=9.9u
meas tran h__m_x1_xcore_xmdn1_msky130_fd_pr__pfet_01v8_lvt_gm_ find @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[gm] at=13.9u
meas tran l__m_x1_xcore_xmdn1_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[gds] at=9.9u
meas tran h__m_x1_xcore_xmdn1_msky130_fd_pr__pfet_01v8_lvt_gds_ find @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[gds] at=13.9u
meas tran l__m_x1_xcore_xmdn1_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[cgg] at=9.9u
meas tran h__m_x1_xcore_xmdn1_msky130_fd_pr__pfet_01v8_lvt_cgg_ find @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[cgg] at=13.9u
meas tran l__m_x1_xcore_xmdn1_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[vth] at=9.9u
meas tran h__m_x1_xcore_xmdn1_msky130_fd_pr__pfet_01v8_lvt_vth_ find @m.x1.xcore.xmdn1.msky130_fd_pr__pfet_01v8_lvt[vth] at=13.9u
meas tran l__m_x1_xcore_xmup1_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[id] at=9.9u
meas tran h__m_x1_xcore_xmup1_msky130_fd_pr__nfet_01v8_id_ find @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[id] at=13.9u
meas tran l__m_x1_xcore_xmup1_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[gm] at=9.9u
meas tran h__m_x1_xcore_xmup1_msky130_fd_pr__nfet_01v8_gm_ find @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[gm] at=13.9u
meas tran l__m_x1_xcore_xmup1_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[gds] at=9.9u
meas tran h__m_x1_xcore_xmup1_msky130_fd_pr__nfet_01v8_gds_ find @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[gds] at=13.9u
meas tran l__m_x1_xcore_xmup1_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[cgg] at=9.9u
meas tran h__m_x1_xcore_xmup1_msky130_fd_pr__nfet_01v8_cgg_ find @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[cgg] at=13.9u
meas tran l__m_x1_xcore_xmup1_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[vth] at=9.9u
meas tran h__m_x1_xcore_xmup1_msky130_fd_pr__nfet_01v8_vth_ find @m.x1.xcore.xmup1.msky130_fd_pr__nfet_01v8[vth] at=13.9u
meas tran l_i_vin_ find i(vin) at=9.9u
meas tran h_i_vin_ find i(vin) at=13.9u
meas tran l_v_vout_ find v(vout) at=9.9u
meas tran h_v_vout_ find v(vout) at=13.9u
.endc
.end
