manrail_core loop gain by Tian's method at the VSNS break

.param iload=100u cload=200p on0=0
.param ibias=1u idnb=0.97u
.param ns_vout=0 ns_vg=0 ns_na=0 ns_vset=0 ns_upg=0 ns_upd=0 ns_dng=0 ns_dnd=0
.param ns_nb2=0 ns_ic2=0 ns_iup=0 ns_idn=0 ns_ifix=0 ns_nr=0 ns_vs3=0

* supplies
vin vin 0 {vdd}
vbias vbias 0 {vdd}
vs3 vs3src 0 1.2
rs3 vs3src vs3 100

* bias stand-ins, per corner as in core_tb.sp. on0 = 1 starts them on, so .op sees the running state.
ifix vbias ifix pwl(0 {on0*ibias} 0.3u {on0*ibias} 0.31u {ibias})
iup vbias iup pwl(0 {on0*ibias} 0.3u {on0*ibias} 0.31u {ibias})
ic2 vbias ic2 pwl(0 {on0*ibias} 0.3u {on0*ibias} 0.31u {ibias})
idn idn 0 pwl(0 {on0*idnb} 0.3u {on0*idnb} 0.31u {idnb})

* sequencer stand-ins
vcoreen coreen_s 0 pwl(0 {on0*vdd} 1u {on0*vdd} 1.001u {vdd})
vcoreenn coreenn_s 0 pwl(0 {(1-on0)*vdd} 1u {(1-on0)*vdd} 1.001u 0)
vhold hold_s 0 pwl(0 {(1-on0)*vdd} 5u {(1-on0)*vdd} 5.001u 0)
vholdn holdn_s 0 pwl(0 {on0*vdd} 5u {on0*vdd} 5.001u {vdd})
vstart start_s 0 pwl(0 0 1u 0 1.001u {(1-on0)*vdd} 5u {(1-on0)*vdd} 5.001u 0)
vstartn startn_s 0 pwl(0 {vdd} 1u {vdd} 1.001u {on0*vdd} 5u {on0*vdd} 5.001u {vdd})
rcoreen coreen_s coreen 1k
rcoreenn coreenn_s coreenn 1k
rhold hold_s hold 1k
rholdn holdn_s holdn 1k
rstart start_s start 1k
rstartn startn_s startn 1k

xcore vin 0 vout vsns vs3 ifix iup idn ic2 coreen coreenn hold holdn start startn manrail_core

* loop break
vbrk vsns vout dc 0 ac 0
ibrk 0 vout dc 0 ac 0

* load
cl vout 0 {cload}
rl vout 0 {1.2/iload}

.nodeset v(vout)={ns_vout} v(xcore.vg)={ns_vg} v(xcore.na)={ns_na} v(xcore.vset)={ns_vset}
.nodeset v(xcore.upg)={ns_upg} v(xcore.upd)={ns_upd} v(xcore.dng)={ns_dng} v(xcore.dnd)={ns_dnd}
.nodeset v(xcore.nb2)={ns_nb2} v(ic2)={ns_ic2} v(iup)={ns_iup} v(idn)={ns_idn} v(ifix)={ns_ifix}
.nodeset v(xcore.nr)={ns_nr} v(vs3)={ns_vs3}

.control
set num_threads=1
set nodes = ( vout xcore.vg xcore.na xcore.vset xcore.upg xcore.upd xcore.dng xcore.dnd xcore.nb2 ic2 iup idn ifix xcore.nr vs3 )
set names = ( ns_vout ns_vg ns_na ns_vset ns_upg ns_upd ns_dng ns_dnd ns_nb2 ns_ic2 ns_iup ns_idn ns_ifix ns_nr ns_vs3 )
set bad = 0
foreach il 100u 5m
  foreach cl 20p 60p 200p
    alterparam iload = $il
    alterparam cload = $cl
    alterparam on0 = 0
    reset

    * settled state from a wake-up transient
    tran 5n 12u 0 20n uic
    let last = length(v(vout)) - 1
    let vsettle = v(vout)[last]
    set vtran = "$&vsettle"
    let k = 0
    foreach node $nodes
      let value = v($node)[last]
      set value = "$&value"
      let k = k + 1
      set name = $names[$&k]
      alterparam $name = $value
    end
    alterparam on0 = 1
    reset
    op
    let vop = v(vout)
    set vop = "$&vop"

    * Tian's two injections
    alter @vbrk[acmag] = 1
    alter @ibrk[acmag] = 0
    ac dec 40 1k 1g
    let tv = -v(vout)/v(vsns)
    set plotv = $curplot
    alter @vbrk[acmag] = 0
    alter @ibrk[acmag] = 1
    ac dec 40 1k 1g
    let ti = -(1 + i(vbrk))/i(vbrk)
    let tv = {$plotv}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = db(loop)
    let phase_deg = 180/pi*cph(loop)
    let ugf = -1
    let pm_phase = -1000
    meas ac ugf when gain_db=0 fall=1
    meas ac pm_phase find phase_deg when gain_db=0 fall=1
    let pm_deg = 180 + pm_phase
    let dc_gain_db = gain_db[0]
    let ugf_mhz = ugf/1e6
    let vsettle = $vtran
    let vop = $vop
    if (abs(vsettle - 1.2) gt 0.024) | (abs(vop - 1.2) gt 0.024)
      echo "ERROR: VOUT off target before ac: tran $vtran, op $vop"
      set bad = 1
    end
    if ugf lt 0
      echo "ERROR: loop gain never crosses 0 dB"
      set bad = 1
    end
    echo "iload=$il cload=$cl vout_tran=$vtran vout_op=$vop dc_gain_db=$&dc_gain_db ugf_mhz=$&ugf_mhz pm_deg=$&pm_deg"
    destroy all
  end
end
if $bad = 1
  echo "ERROR: loop bench check failed"
end
.endc
.end
