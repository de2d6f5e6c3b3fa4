manrail_core pass-device leakage and drive per micron against length
* Run at fast for leakage (gate at VIN, drain at 0) and at slow for drive
* (VSG 1.2 V, VSD 0.3 V). Each device is 10 um in two fingers.

vin vin 0 {vdd}
vgon gon 0 {vdd-1.2}
vdrv drv 0 {vdd-0.3}

.param wtest=10

* off bank
vl15 vin sl15 0
xl15 0 vin sl15 sl15 sky130_fd_pr__pfet_01v8 w={wtest} l=0.15 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}
vl18 vin sl18 0
vl20 vin sl20 0
xl18 0 vin sl18 sl18 sky130_fd_pr__pfet_01v8 w={wtest} l=0.18 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}
xl20 0 vin sl20 sl20 sky130_fd_pr__pfet_01v8 w={wtest} l=0.2 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}
vl25 vin sl25 0
xl25 0 vin sl25 sl25 sky130_fd_pr__pfet_01v8 w={wtest} l=0.25 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}
vl35 vin sl35 0
xl35 0 vin sl35 sl35 sky130_fd_pr__pfet_01v8 w={wtest} l=0.35 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}
vl50 vin sl50 0
xl50 0 vin sl50 sl50 sky130_fd_pr__pfet_01v8 w={wtest} l=0.5 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}

* on bank
vd15 vin sd15 0
xd15 drv gon sd15 vin sky130_fd_pr__pfet_01v8 w={wtest} l=0.15 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}
vd18 vin sd18 0
vd20 vin sd20 0
xd18 drv gon sd18 vin sky130_fd_pr__pfet_01v8 w={wtest} l=0.18 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}
xd20 drv gon sd20 vin sky130_fd_pr__pfet_01v8 w={wtest} l=0.2 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}
vd25 vin sd25 0
xd25 drv gon sd25 vin sky130_fd_pr__pfet_01v8 w={wtest} l=0.25 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}
vd35 vin sd35 0
xd35 drv gon sd35 vin sky130_fd_pr__pfet_01v8 w={wtest} l=0.35 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}
vd50 vin sd50 0
xd50 drv gon sd50 vin sky130_fd_pr__pfet_01v8 w={wtest} l=0.5 nf=2 ad={wtest*0.29/2} as={wtest*0.29} pd={wtest+2*0.29} ps={2*wtest+4*0.29}

.control
set num_threads=1
op
echo "leak_na_per_um l=0.15 $&@vl15[i] l=0.18 $&@vl18[i] l=0.2 $&@vl20[i] l=0.25 $&@vl25[i] l=0.35 $&@vl35[i] l=0.5 $&@vl50[i]"
let k = 1e9/10
print vl15#branch*k vl18#branch*k vl20#branch*k vl25#branch*k vl35#branch*k vl50#branch*k
let d = 1e6/10
print vd15#branch*d vd18#branch*d vd20#branch*d vd25#branch*d vd35#branch*d vd50#branch*d
.endc
.end
