* fe_stage1: first shaper stage, gain 1.5 with one RC integration

.subckt fe_stage1 VDD VSS INP INN OUTP OUTN IB VCM1 RSTE RSTEB C0B C1B C2B C3B C4B SP SN SPG SNG CMO CMG

* Every MOSFET is written as drawn, finger width with m and mult, because the kit's narrow fingers do
* not carry the current of one wide device of the same total width.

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
* so both halves sit in their own wells at the outputs' level (VCM1) or at a summing node. The PMOS
* carry the current there, about 0.5 kOhm across the outputs and 0.7 kOhm across the summing nodes.
* The output tub reaches VCM1 through 84k (four 0.35 um strips), so that an output driven more than a
* diode drop below VCM1, as in a pile-up above full scale, cannot pull the divider down through the
* NMOS drain junction. The CMFB follows VCM1, and tied straight to it the stage latched with both
* outputs near 0.1 V (ss, 1.62 V, 85 C).
XRWO1 VCM1 RWO1 VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
XRWO2 RWO1 RWO2 VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
XRWO3 RWO2 RWO3 VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
XRWO4 RWO3 WELLO VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
XMRON OUTP RSTE OUTN WELLO sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 mult=4 ad=2.375 as=1.65 pd=15.475 ps=10.33
XMROP OUTP RSTEB OUTN WELLO sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=12 mult=12 ad=1.892 as=1.65 pd=12.045 ps=10.33
* The summing nodes' switch is split in two tubs, one tied to SN and one to SP, so that the tubs'
* capacitance to the substrate loads both nodes alike.
XMRSNA SP RSTE SN SN sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 mult=2 ad=1.65 as=3.1 pd=10.33 ps=20.62
XMRSNB SP RSTE SN SP sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 mult=2 ad=1.65 as=3.1 pd=10.33 ps=20.62
XMRSPA SP RSTEB SN SN sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=10 mult=10 ad=1.65 as=1.94 pd=10.33 ps=12.388
XMRSPB SP RSTEB SN SP sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=10 mult=10 ad=1.65 as=1.94 pd=10.33 ps=12.388

* bias, all mirrored from the IB diode (10 uA sunk by fe_bias)
* unit devices carry 10 uA; L = 0.5 for mirror accuracy
XMPIB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 mult=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
XMPNB NBIASD IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
XMNNB NBIASD NBIASD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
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
XMPVN VBN IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
XMNVD VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMNVP VBP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
XMPVD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.5 m=2 mult=2 ad=0.522 as=0.261 pd=4.18 ps=2.09

* The summing nodes reach the pair's gates inside the block, each through 2 um of 1 um wide first
* metal drawn as the kit's metal resistor (about 0.25 Ohm), so that a loop bench can break the
* differential loop there with a current source across the link.
RLP SP SPG sky130_fd_pr__res_generic_m1 w=1 l=2
RLN SN SNG sky130_fd_pr__res_generic_m1 w=1 l=2

* input pair, 960/0.15 in weak inversion, 440 uA each for a gm of 10.2 mS
XMINP FOLDN SPG TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=120 mult=120 ad=1.32 as=1.339 pd=8.33 ps=8.468
XMINN FOLDP SNG TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=120 mult=120 ad=1.32 as=1.339 pd=8.33 ps=8.468
* tail, 80 x unit, 895 uA at the tail drain voltage
XMTAIL TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=64 mult=64 ad=0.725 as=0.748 pd=5.29 ps=5.455

* top sources, 47 x unit, about 400 uA of the 650 uA needed, so the CMFB pair sits balanced at VCM1
XMTOPP FOLDP IB VDD VDD sky130_fd_pr__pfet_01v8 w=18.8 l=0.5 m=20 mult=20 ad=2.726 as=2.999 pd=19.09 ps=21.0
XMTOPN FOLDN IB VDD VDD sky130_fd_pr__pfet_01v8 w=18.8 l=0.5 m=20 mult=20 ad=2.726 as=2.999 pd=19.09 ps=21.0
* CMFB-controlled top sources, 6.2 x the CMFB diode, about 240 uA at balance; wide for the same
* VDSAT as the fixed ones
XMTOPCP FOLDP CMG VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 m=16 mult=16 ad=2.538 as=2.855 pd=17.79 ps=20.01
XMTOPCN FOLDN CMG VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 m=16 mult=16 ad=2.538 as=2.855 pd=17.79 ps=20.01
* PMOS cascodes, about 195 uA idle and twice that at full scale; short L keeps the folding pole
* high, and the width holds VDSAT down at the peak
XMPCP OUTP VBP FOLDP VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 m=60 mult=60 ad=0.594 as=0.611 pd=3.93 ps=4.06
XMPCN OUTN VBP FOLDN VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 m=60 mult=60 ad=0.594 as=0.611 pd=3.93 ps=4.06
* NMOS cascodes and sinks, 24 x unit, 255 uA each, of which 40 to 60 uA come through R_in1 and R_f1
XMNCP OUTP VBN SINKP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.66 as=0.776 pd=4.33 ps=5.188
XMNCN OUTN VBN SINKN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.66 as=0.776 pd=4.33 ps=5.188
XMSINKP SINKP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=24 mult=24 ad=0.58 as=0.628 pd=4.29 ps=4.648
XMSINKN SINKN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=24 mult=24 ad=0.58 as=0.628 pd=4.29 ps=4.648

* common-mode feedback: resistive sense, NMOS pair against VCM1, the reference side diode sets part of the top current
* 40k each, a small load next to R_f1 + R_in1
XRCMP1 OUTP RCMP VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
XRCMP2 RCMP CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
XRCMN1 OUTN RCMN VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
XRCMN2 RCMN CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=20.49
* 40 uA per side, short and wide for gain
XMCMS CMA CMSENSE CMTAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=0.825 as=1.188 pd=5.33 ps=7.975
XMCMR CMO VCM1 CMTAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=0.825 as=1.188 pd=5.33 ps=7.975
XMCMT CMTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 mult=8 ad=0.58 as=0.725 pd=4.29 ps=5.363
XMCMLA CMA CMA VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 m=6 mult=6 ad=1.088 as=1.45 pd=7.79 ps=10.39
* reference side diode, drives CMO; a low mirror ratio keeps the CMG pole above the loop's crossover
XMCMLB CMO CMO VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 m=6 mult=6 ad=1.088 as=1.45 pd=7.79 ps=10.39

.ends fe_stage1
