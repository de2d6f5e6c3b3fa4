* manrail_vset: control-voltage amplifier, a buffer that holds VS3 at VREF

.subckt manrail_vset VIN VSS VREF FB OUT IAMP BIAS_EN BIAS_EN_N

* tail bias
* Three times IAMP (1 uA). L = 8 for output resistance and matching, because the
* driver's current follows the tail and any ratio error against the core's sinks shows
* at the input. VDS 0.44 V at slow against VDSsat 0.10 V.
XMREF IAMP IAMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL TAIL IAMP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8 nf=3 ad=2.3 as=3.5 pd=17 ps=26

* input pair
* 0.25 uA/um, weak inversion at gm/ID near 20 /V. Kept at that density so VGS (0.76 V
* at slow, with body effect) holds TAIL low and the pair VDS at 0.30 V for VIN 1.5 V.
XMINN D1 FB TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=7 ps=14
XMINP X VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=7 ps=14

* loads
* Both loads are diodes, so X follows VIN through MLX's 1/gm and the driver's current
* stays put on a supply step. The lvt device needs VSG 0.76 V at this density and
* slow, where a pfet_01v8 needs 1.24 V and would leave the pair drains at 0.26 V. MLD
* only keeps the pair's drains equal.
XMLD D1 D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=3 ad=2.3 as=3.5 pd=17 ps=26
XMLX X X VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=3 ad=2.3 as=3.5 pd=17 ps=26

* driver
* Three times MLX, so at balance it sources the 4.5 I0 of MC3 and MC3W. The amplifier
* is a single-stage OTA with its one high-impedance node at OUT, so a ratio error
* between this current and the sinks shows at the input as about 2 nUT times that
* error. L = 4 halves the error from the driver's VDS, which moves with VIN.
XMDRV OUT X VIN VIN sky130_fd_pr__pfet_01v8_lvt w=36 l=4 nf=9 ad=5.8 as=7.0 pd=41 ps=49

* compensation
* CL to VSS sets the dominant pole at OUT, so OUT is held to ground and not to VIN.
* A Miller capacitor from X coupled VIN into OUT at 2 pF times the supply slope, which
* slewed the pair on the 1 us line step and lifted VS3 by 100 to 155 mV. 10 pF puts the
* crossover at 0.5 to 0.9 MHz, below X's pole at gm(MLX) over the driver's 1.3 pF gate.
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* power-down
* X and D1 pulled to VIN and the tail gate to VSS, so no current flows and OUT floats.
* L = 0.5 keeps their leakage into X and D1 small at 85 C.
XMOFFX X BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFD D1 BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFB IAMP BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends manrail_vset
