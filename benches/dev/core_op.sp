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
* driver of the VS3 amplifier, for its gm against RZ
save @m.x1.xvset.xmdrv.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xvset.xmdrv.msky130_fd_pr__pfet_01v8_lvt[gm]
tran 2n 14u

* light load at 9.9 us and 5 mA at 13.9 us
* A failed meas keeps the value set before it, so every figure starts at a flag value
* and the deck stops if one is left.
let missed = 0
foreach dev mp mubs mhs spg mpr
  foreach q id gm cgg
    let l_{$dev}_{$q} = -1e30
    let h_{$dev}_{$q} = -1e30
    meas tran l_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__pfet_01v8[{$q}] at=9.9u
    meas tran h_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__pfet_01v8[{$q}] at=13.9u
  end
end
foreach dev mc1 mc3 mup3 mdb mubk mdn1 mwl mwh mwlp
  foreach q id gm cgg
    let l_{$dev}_{$q} = -1e30
    let h_{$dev}_{$q} = -1e30
    meas tran l_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[{$q}] at=9.9u
    meas tran h_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[{$q}] at=13.9u
  end
end
foreach dev mc2 mdn3 mfix1 mdbs mls mdbk mux mgd mup1 mwhs
  foreach q id gm cgg
    let l_{$dev}_{$q} = -1e30
    let h_{$dev}_{$q} = -1e30
    meas tran l_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__nfet_01v8[{$q}] at=9.9u
    meas tran h_{$dev}_{$q} find @m.x1.xcore.x{$dev}.msky130_fd_pr__nfet_01v8[{$q}] at=13.9u
  end
end
let l_vout = -1e30
let l_vg = -1e30
let h_vg = -1e30
let vset_drv_id = -1e30
let vset_drv_gm = -1e30
meas tran vset_drv_id find @m.x1.xvset.xmdrv.msky130_fd_pr__pfet_01v8_lvt[id] at=9.9u
meas tran vset_drv_gm find @m.x1.xvset.xmdrv.msky130_fd_pr__pfet_01v8_lvt[gm] at=9.9u
meas tran l_vout find v(vout) at=9.9u
meas tran l_vg find v(x1.xcore.vg) at=9.9u
meas tran h_vg find v(x1.xcore.vg) at=13.9u
foreach dev mp mubs mhs spg mpr mc1 mc3 mup3 mdb mubk mdn1 mwl mwh mwlp mc2 mdn3 mfix1 mdbs mls mdbk mux mgd mup1 mwhs
  foreach q id gm cgg
    let missed = missed + (l_{$dev}_{$q} lt -1e29) + (h_{$dev}_{$q} lt -1e29)
  end
end
if (l_vout lt -1e29) | (l_vg lt -1e29) | (h_vg lt -1e29) | (vset_drv_id lt -1e29) | (vset_drv_gm lt -1e29) | (missed gt 0)
  echo "ERROR: a measurement found no point"
  quit 1
end
* a core that never woke reads rest currents of the zero-current state
if abs(l_vout - 1.2) gt 0.024
  echo "ERROR: VOUT is not within 2% of 1.2 V at 9.9 us"
  quit 1
end
.endc
.end
