manrail line probe: line step with the core nodes saved, regulator without the sequencer
.include ../../spice/manrail.spice

* VIN steps and control levels
* Every control line is high at the VIN of the moment, as the sequencer's own
* outputs are, and changes on the sequencer's counts (1, 8 and 48 at 10 MHz after
* EN at 0.5 us) with 1 ns edges.
.param lo=1.5 hi=1.95 t_bias=0.75u t_core=1.45u t_release=5.45u
.param t_load=8u t_up=12u t_down=18u t_stop=24u
Vin vin 0 pwl(0 {lo} {t_up} {lo} {t_up+1u} {hi} {t_down} {hi} {t_down+1u} {lo})
Vbias bias_source 0 pwl(0 0 {t_bias} 0 {t_bias+1n} {lo} {t_up} {lo} {t_up+1u} {hi} {t_down} {hi} {t_down+1u} {lo})
Vbias_n bias_n_source 0 pwl(0 {lo} {t_bias} {lo} {t_bias+1n} 0)
Vcore core_source 0 pwl(0 0 {t_core} 0 {t_core+1n} {lo} {t_up} {lo} {t_up+1u} {hi} {t_down} {hi} {t_down+1u} {lo})
Vcore_n core_n_source 0 pwl(0 {lo} {t_core} {lo} {t_core+1n} 0)
Vhold hold_source 0 pwl(0 {lo} {t_release} {lo} {t_release+1n} 0)
Vhold_n hold_n_source 0 pwl(0 0 {t_release} 0 {t_release+1n} {lo} {t_up} {lo} {t_up+1u} {hi} {t_down} {hi} {t_down+1u} {lo})
Vstart start_source 0 pwl(0 0 {t_core} 0 {t_core+1n} {lo} {t_release} {lo} {t_release+1n} 0)
Vstart_n start_n_source 0 pwl(0 {lo} {t_core} {lo} {t_core+1n} 0 {t_release} 0 {t_release+1n} {lo} {t_up} {lo} {t_up+1u} {hi} {t_down} {hi} {t_down+1u} {lo})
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

* load leg of the tran bench, switched on after the wake-up
Cload vout 0 200p
XRstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=235
Vsense vout step_top 0
XRstep step_top step_mid sky130_fd_pr__res_generic_po w=5 l=20
XMstep step_mid step_gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.38 as=6.38 pd=86 ps=86
Vstep step_source 0 pwl(0 0 {t_load} 0 {t_load+0.1u} 1.5)
Rstep step_source step_gate 1k

.option method=gear
.control
set num_threads=1
save v(vout) v(vin) i(vsense) v(vs3) v(x1.xcore.vg) v(x1.xcore.nh) v(x1.xcore.np) v(x1.xcore.nl) v(x1.xcore.vset) v(x1.xcore.vsetw) v(x1.vs3) v(x1.ifix) v(x1.idn) v(x1.xcore.bg) v(x1.xcore.na) @m.x1.xcore.xmhs.msky130_fd_pr__pfet_01v8[id] @m.x1.xcore.xmls.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xmwh.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmwl.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xcore.xmubs.msky130_fd_pr__pfet_01v8[id] @m.x1.xcore.xmdbs.msky130_fd_pr__nfet_01v8[id]
tran 2n 24u
write line.raw all
.endc
.end
