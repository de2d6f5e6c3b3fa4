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
save v(vout) v(x1.xcore.vg)
foreach dev mp mubs mhs spg mpr
  foreach q id gm cgg
    save @m.x1.xcore.x{$dev}.msky130_fd_pr__pfet_01v8[{$q}]
  end
end
foreach dev mc1 mc3 mup3 mdb mubk mdn1 mwl mwh mwlp
  foreach q id gm cgg
    save @m.x1.xcore.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[{$q}]
  end
end
foreach dev mc2 mdn3 mfix1 mdbs mls mdbk mux mgd mup1 mwhs
  foreach q id gm cgg
    save @m.x1.xcore.x{$dev}.msky130_fd_pr__nfet_01v8[{$q}]
  end
end
tran 2n 14u

* light load at 9.9 us and 5 mA at 13.9 us
foreach dev mp mubs mhs spg mpr
  foreach q id gm cgg
    meas tran l_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__pfet_01v8[{$q}] at=9.9u
    meas tran h_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__pfet_01v8[{$q}] at=13.9u
  end
end
foreach dev mc1 mc3 mup3 mdb mubk mdn1 mwl mwh mwlp
  foreach q id gm cgg
    meas tran l_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[{$q}] at=9.9u
    meas tran h_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[{$q}] at=13.9u
  end
end
foreach dev mc2 mdn3 mfix1 mdbs mls mdbk mux mgd mup1 mwhs
  foreach q id gm cgg
    meas tran l_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__nfet_01v8[{$q}] at=9.9u
    meas tran h_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__nfet_01v8[{$q}] at=13.9u
  end
end
meas tran l_vout find v(vout) at=9.9u
meas tran l_vg find v(x1.xcore.vg) at=9.9u
meas tran h_vg find v(x1.xcore.vg) at=13.9u
.endc
.end
