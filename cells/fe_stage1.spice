* fe_stage1: first shaper stage, gain 1.5 with one RC integration

.subckt fe_stage1 VDD VSS INP INN OUTP OUTN IB VCM1 RSTE RSTEB C0B C1B C2B C3B C4B SP SN SPG SNG CMO CMG

* input and feedback network, inverting: INP feeds SN, whose feedback comes from OUTP
* Each resistor is drawn as two series strips, and every strip has its own pair of heads (about
* 221 Ohm at 1.41 um wide in the kit's model), so the strips are shorter than half the single
* length that set the values: 2 x 5.29 gives the 11.801 um strip's 2.94 kOhm, 2 x 8.55 gives
* 4.40 kOhm, and 2 x 20.49 the 41.9712 um strip's 41.8 kOhm.
* R_in1 2.9k, wide strips for matching
XRINP1 INP RINP VSS sky130_fd_pr__res_high_po w=1.41 l=5.29
XRINP2 RINP SN VSS sky130_fd_pr__res_high_po w=1.41 l=5.29
XRINN1 INN RINN VSS sky130_fd_pr__res_high_po w=1.41 l=5.29
XRINN2 RINN SP VSS sky130_fd_pr__res_high_po w=1.41 l=5.29
* R_f1 4.4k, gain 1.5, the most that keeps the outputs' differential peak near 0.9 V at slow
XRFP1 SN RFP VSS sky130_fd_pr__res_high_po w=1.41 l=8.55
XRFP2 RFP OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=8.55
XRFN1 SP RFN VSS sky130_fd_pr__res_high_po w=1.41 l=8.55
XRFN2 RFN OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=8.55
* C_f1 array, 2.81 pF of plate area at code 15.5. The drawn array adds about 0.2 pF of wiring across it
* whatever the plate size (154 fF from OUTP to SN alone at the first drawing), so the plates are 7.5%
* smaller than the 3.04 pF that keeps R_f1 C_f1 at about 13.4 ns with R_f1 at 4.4k.
XCFP OUTP SN C0B C1B C2B C3B C4B fe_capdac_hi cnom=2.68p
XCFN OUTN SP C0B C1B C2B C3B C4B fe_capdac_hi cnom=2.68p

* reset: outputs together and summing nodes together, C_f stays charged
* The nodes idle near VCM1, inside the band where switches on the substrate are off at ss and -40 C,
* so both halves sit in their own wells tied to VCM1 (outputs) or to a summing node. The PMOS carry
* the current there, about 0.5 kOhm across the outputs and 0.7 kOhm across the summing nodes.
XMRON OUTP RSTE OUTN VCM1 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMROP OUTP RSTEB OUTN VCM1 sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
* The summing nodes' switch is split in two tubs, one tied to SN and one to SP, so that the tubs'
* capacitance to the substrate loads both nodes alike.
XMRSNA SP RSTE SN SN sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRSNB SP RSTE SN SP sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRSPA SP RSTEB SN SN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XMRSPB SP RSTEB SN SP sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* bias, all mirrored from the IB diode (10 uA sunk by fe_bias)
* unit devices carry 10 uA; L = 0.5 for mirror accuracy
XMPIB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPNB NBIASD IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNNB NBIASD NBIASD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the diode noise would reach the outputs in common mode, and through the unequal source
* impedances of OUTPRE and REFPRE also differentially, so 25k with the mirror gate capacitance
* filters it near 2.5 MHz; a larger RC would stretch the bias settling past the wake-up budget
XRNF NBIASD NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=25.8635
* cascode gates
* Each gate is the VGS of a diode of the current source's own type and L, run from the unit
* current at a higher density, so the headroom below the cascode is a VGS difference that follows
* the reference current, where an I R drop would shrink with it when cold. The top sources get 2.6x
* their density, the sinks a 0.7/2 diode. A higher density for the top sources would starve the PMOS
* cascodes at ff and 85 C. With a steady 250 uA every source and cascode keeps 65 mV or more above
* VDSAT at every corner (top sources 73 mV at ss, PMOS cascodes 66 mV at ff).
XMPVN VBN IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNVD VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMNVP VBP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPVD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78

* The summing nodes reach the pair's gates inside the block, each through 2 um of 1 um wide first
* metal drawn as the kit's metal resistor (about 0.25 Ohm), so that a loop bench can break the
* differential loop there with a current source across the link.
RLP SP SPG sky130_fd_pr__res_generic_m1 w=1 l=2
RLN SN SNG sky130_fd_pr__res_generic_m1 w=1 l=2

* input pair, 960/0.15 in weak inversion, 440 uA each for a gm of 10.2 mS
XMINP FOLDN SPG TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=48 mult=48 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMINN FOLDP SNG TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=48 mult=48 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail, 80 x unit, 895 uA at the tail drain voltage
XMTAIL TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=16 mult=16 ad=5.8 as=5.8 pd=40.58 ps=40.58

* top sources, 47 x unit, about 400 uA of the 650 uA needed, so the CMFB pair sits balanced at VCM1
XMTOPP FOLDP IB VDD VDD sky130_fd_pr__pfet_01v8 w=47 l=0.5 m=8 mult=8 ad=13.63 as=13.63 pd=94.58 ps=94.58
XMTOPN FOLDN IB VDD VDD sky130_fd_pr__pfet_01v8 w=47 l=0.5 m=8 mult=8 ad=13.63 as=13.63 pd=94.58 ps=94.58
* CMFB-controlled top sources, 6.2 x the CMFB diode, about 240 uA at balance; wide for the same
* VDSAT as the fixed ones
XMTOPCP FOLDP CMG VDD VDD sky130_fd_pr__pfet_01v8 w=280 l=0.5 ad=81.2 as=81.2 pd=560.58 ps=560.58
XMTOPCN FOLDN CMG VDD VDD sky130_fd_pr__pfet_01v8 w=280 l=0.5 ad=81.2 as=81.2 pd=560.58 ps=560.58
* PMOS cascodes, about 195 uA idle and twice that at full scale; short L keeps the folding pole
* high, and the width holds VDSAT down at the peak
XMPCP OUTP VBP FOLDP VDD sky130_fd_pr__pfet_01v8 w=216 l=0.15 ad=62.64 as=62.64 pd=432.58 ps=432.58
XMPCN OUTN VBP FOLDN VDD sky130_fd_pr__pfet_01v8 w=216 l=0.15 ad=62.64 as=62.64 pd=432.58 ps=432.58
* NMOS cascodes and sinks, 24 x unit, 255 uA each, of which 40 to 60 uA come through R_in1 and R_f1
XMNCP OUTP VBN SINKP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNCN OUTN VBN SINKN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMSINKP SINKP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMSINKN SINKN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58

* common-mode feedback: resistive sense, NMOS pair against VCM1, the reference side diode sets part of the top current
* 40k each, a small load next to R_f1 + R_in1
XRCMP1 OUTP RCMP VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
XRCMP2 RCMP CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
XRCMN1 OUTN RCMN VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
XRCMN2 RCMN CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
* 40 uA per side, short and wide for gain
XMCMS CMA CMSENSE CMTAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCMR CMO VCM1 CMTAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCMT CMTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMCMLA CMA CMA VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58
* reference side diode, drives CMO; a low mirror ratio keeps the CMG pole above the loop's crossover
XMCMLB CMO CMO VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58

.ends fe_stage1
