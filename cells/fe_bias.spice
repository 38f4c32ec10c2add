* fe_bias: constant-gm reference, start-up, power-down gating, VCM and VCM1 dividers

.subckt fe_bias VDD VSS PDI PDBI IB_PRE IB_S1 IB_S2 VCM VCM1

* beta-multiplier core, 10 uA a branch at tt
* NMOS 8/4 units, 32 um2 for matching and long for output resistance, near weak inversion so the
* outputs stay saturated 0.3 V above VSS at ss and 1.62 V; the x4 side is four units
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2A VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2B VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2C VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2D VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS mirror, long channel to keep the current steady over VDD, wide because pfet_01v8 |Vt| is near 1 V
XMP3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* gm-setting resistor, 1/gm of the unit device
XRS RS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=35.7

* start-up
* weak pull-up, about 1 uA, loses to the sense device once the core runs
XMSU1 SU PDI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense device, same unit as the core so it tracks the core current
XMSU2 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* injector pulls the PMOS diode down, so XMP4 feeds the NMOS diode, and it turns off once SU falls
* (an injector from VBP into VBN latched at 48 nA at ss, 1.62 V, -40 C, where the two diodes in series need more than VDD)
XMSU3 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU4 SU PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
XMPD1 VBP PDBI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 VBN PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias outputs, one unit each, separate for independent mismatch
XMOPRE IB_PRE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOS1 IB_S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOS2 IB_S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VCM divider, cut at its foot
* about 23 uA each divider, which keeps the supply at tt under 4 mA; with 3 pF VCM settles to 2 mV
* about 450 ns after power-down release, before RST falls at 800 ns
* the foot switch is about 0.5% of the lower leg, which is shortened to match
XRCM1 VDD VCM VSS sky130_fd_pr__res_high_po w=0.69 l=82
XRCM2 VCM FCM VSS sky130_fd_pr__res_high_po w=0.69 l=81.6
XMFCM FCM PDBI VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCCM1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCCM2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* VCM1 divider, 0.58 VDD
* Stage 1's outputs swing apart from VCM1 on a pulse, and at 0.58 VDD the rising side keeps about
* 80 mV above VDSAT at the full-scale peak at slow. VCM1 also sets the DC that R_in1 and R_f1 draw from
* OUTPRE: 0.56 VDD left OUTPRE 0.298 V below VDD at slow and the booster load 23 mV of margin at a
* steady 250 uA, against 0.27 V and about 200 mV at 0.58 VDD. The PMOS reset and trim switches at
* stage 1's nodes still conduct at ss and -40 C.
XRC11 VDD VCM1 VSS sky130_fd_pr__res_high_po w=0.69 l=69.4
XRC12 VCM1 FC1 VSS sky130_fd_pr__res_high_po w=0.69 l=95.8
XMFC1 FC1 PDBI VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* VCM1 has one plate, so that it follows a supply step about as fast as OUTPRE and REFPRE. A lag drives
* a current through R_in1 and R_f1 into their unequal source impedances, and two plates here read
* 3.19 mV on the supply-step row at slow.
XCC11 VCM1 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* estimated wire loads until the block is drawn
Cw_VBN VBN VSS 15f
Cw_VBP VBP VSS 8f
Cw_RS RS VSS 4f
Cw_SU SU VSS 3f
Cw_IB_PRE IB_PRE VSS 20f
Cw_IB_S1 IB_S1 VSS 20f
Cw_IB_S2 IB_S2 VSS 20f
Cw_VCM VCM VSS 20f
Cw_VCM1 VCM1 VSS 20f
Cw_FCM FCM VSS 2f
Cw_FC1 FC1 VSS 2f
.ends fe_bias
