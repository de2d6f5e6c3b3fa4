* manrail_vset: control-voltage amplifier, a buffer that holds VS3 at VREF

.subckt manrail_vset VIN VSS VREF FB OUT IAMP BIAS_EN BIAS_EN_N

* tail bias
* 1:1 with IAMP (1 uA). L = 4 for output resistance, VDS 0.44 V at slow against VDSsat 0.10 V
XMREF IAMP IAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL TAIL IAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 0.25 uA/um, weak inversion at gm/ID near 20 /V. Kept narrow so VGS (0.76 V at slow, with
* body effect) holds TAIL low and the pair VDS at 0.30 V for VIN 1.5 V.
XMINN D1 FB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINP X VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load
* The load is lvt because a pfet_01v8 needs VSG 1.24 V at 0.25 uA/um and slow, which would
* leave the pair drains at 0.26 V. The lvt needs 0.76 V, so D1 and X sit near 0.74 V.
XMLD D1 D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLX X D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver
* Nine load fingers, so at the mirror's VSG it carries the 4.5 I0 of MC3 and MC3W and X
* sits at D1's level. With two fingers X fell until the pair kept only 0.12 V of VDS
* margin at slow and 1.5 V.
XMDRV OUT X VIN VIN sky130_fd_pr__pfet_01v8_lvt w=18 l=2 nf=9 ad=2.9 as=3.5 pd=23 ps=27

* compensation
* CC 2 pF sets the crossover at gm(pair)/CC, below the OUT pole that the driver's
* 48 uS at 4.5 I0 (core_op deck, tt) makes against the VSET load; the vset_loop bench puts it at
* 0.94 to 1.94 MHz over slow, tt and fast with 128 degrees or more of phase margin.
* RZ (about 112 kohm with its contacts, five times the driver's 1/gm of 21 kohm) moves
* the Miller zero into the left half-plane at 1/(2 pi CC (RZ - 1/gm)), near 0.9 MHz.
XRZ X Z VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* power-down
* X and D1 pulled to VIN and the tail gate to VSS, so no current flows and OUT floats.
* L = 0.5 keeps their leakage into X and D1 small at 85 C.
XMOFFX X BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFD D1 BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFB IAMP BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends manrail_vset
