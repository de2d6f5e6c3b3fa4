manrail iq_split: supply current of each analog block at {iload}, regulator without the sequencer (development deck)
.include ../../spice/manrail.spice

.param iload=100u t_bias=0.75u t_core=1.45u t_release=5.45u

* one supply for each block, all at VIN
Vcore vin_core 0 {vdd}
Vbias vin_bias 0 {vdd}
Vvset vin_vset 0 {vdd}

* control levels on the sequencer's counts (1, 8 and 48 at 10 MHz after EN at 0.5 us)
Vbe bias_source 0 pwl(0 0 {t_bias} 0 {t_bias+1n} {vdd})
Vben bias_n_source 0 pwl(0 {vdd} {t_bias} {vdd} {t_bias+1n} 0)
Vce core_source 0 pwl(0 0 {t_core} 0 {t_core+1n} {vdd})
Vcen core_n_source 0 pwl(0 {vdd} {t_core} {vdd} {t_core+1n} 0)
Vho hold_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
Vhon hold_n_source 0 pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
Vst start_source 0 pwl(0 0 {t_core} 0 {t_core+1n} {vdd} {t_release} {vdd} {t_release+1n} 0)
Vstn start_n_source 0 pwl(0 {vdd} {t_core} {vdd} {t_core+1n} 0 {t_release} 0 {t_release+1n} {vdd})
Rbe bias_source bias_en 1k
Rben bias_n_source bias_en_n 1k
Rce core_source core_en 1k
Rcen core_n_source core_en_n 1k
Rho hold_source hold 1k
Rhon hold_n_source hold_n 1k
Rst start_source start 1k
Rstn start_n_source start_n 1k

Vref vref_source 0 1.2
Rref vref_source vref 10k

* the blocks of manrail_analog, each on its own supply; the bias block's VOUT pin is
* sensed apart, because what it draws from VOUT passes through MP
Vbvout vout bias_vout 0
xbias vin_bias 0 bias_vout bias_en bias_en_n ifix iup idn ic2 iamp manrail_bias
xvset vin_vset 0 vref vs3 vs3 iamp bias_en bias_en_n manrail_vset
xcore vin_core 0 vout vout vs3 ifix iup idn ic2 core_en core_en_n hold hold_n start start_n manrail_core

Cload vout 0 200p
Vload vout load_top 0
Rload load_top 0 {1.2/iload}

.option method=gear
.control
set num_threads=1
save i(vcore) i(vbias) i(vvset) i(vbvout) i(vload) v(vout)
tran 2n 12u
* a failed meas keeps the value set before it, and no current here can reach 1 A
let core_a = 1
let bias_a = 1
let vset_a = 1
let bvout_a = 1
let load_a = 1
let vout_v = -1
meas tran core_a avg i(vcore) from=11u to=12u
meas tran bias_a avg i(vbias) from=11u to=12u
meas tran vset_a avg i(vvset) from=11u to=12u
meas tran bvout_a avg i(vbvout) from=11u to=12u
meas tran load_a avg i(vload) from=11u to=12u
meas tran vout_v avg v(vout) from=11u to=12u
if (core_a = 1) | (bias_a = 1) | (vset_a = 1) | (bvout_a = 1) | (load_a = 1) | (vout_v lt 0)
  echo "ERROR: a measurement found no point"
  quit 1
end
* a regulator that never woke would read the currents of its zero-current state
if abs(vout_v - 1.2) gt 0.024
  echo "ERROR: VOUT is not within 2% of 1.2 V"
  quit 1
end
* supply sources report current into their plus node, so VIN currents are negative
let core_ua = (-core_a - load_a - bvout_a)*1e6
let bias_ua = (-bias_a + bvout_a)*1e6
let vset_ua = -vset_a*1e6
let total_ua = core_ua + bias_ua + vset_ua
let load_ma = load_a*1e3
echo "core_ua = $&core_ua"
echo "bias_ua = $&bias_ua"
echo "vset_ua = $&vset_ua"
echo "total_ua = $&total_ua"
echo "load_ma = $&load_ma"
.endc
.end
