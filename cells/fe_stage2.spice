* fe_stage2: second shaper stage, gain 5.3 with one RC integration, drives the ADC

.subckt fe_stage2 VDD VSS SP SN OUTP OUTN IB VCM RSTE RSTEB C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B SPG SNG CMO CMG

* R_f2 10.64k against R_d 2.0k in fe_cr, a gain of 5.32
* The chain's gain comes out about 7% below the resistor ratio, which R_f2 makes up.
XRFP SN OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=44.96
XRFN SP OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=44.96
* C_f2 array, 1.23 pF at code 15.5, so R_f2 C_f2 is about 13.0 ns (4% short, as C_c in fe_cr)
XCFP OUTP SN C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS fe_capdac cnom=1.169p
XCFN OUTN SP C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS fe_capdac cnom=1.169p

* reset: outputs together and summing nodes together, C_f stays charged
* NMOS in an isolated p-well tied to VCM, where every node here idles, about 500 Ohm at ss and -40 C
XMRON OUTP RSTE OUTN VCM sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRSN SP RSTE SN VCM sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias, all mirrored from the IB diode (10 uA sunk by fe_bias)
* unit devices carry 10 uA; NMOS at 1 uA/um so the tails saturate near 0.1 V
XMPIB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPNB NBIASD IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNNB NBIASD NBIASD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the diode noise would reach the outputs in common mode, and through the unequal source
* impedances of OUTPRE and REFPRE also differentially, so 25k with the mirror gate capacitance
* filters it near 2.5 MHz; a larger RC would stretch the bias settling past the wake-up budget
XRNF NBIASD NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=25.8635
* sink bias, a unit diode over 29 times the sinks' 285 Ohm (8.25k), so the degenerated sinks
* mirror at the unit ratio; filtered as NBIAS
XMPSB NSINKD IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNSD NSINKD NSINKD SRCD VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRSD SRCD VSS VSS sky130_fd_pr__res_high_po w=1.41 l=34.59
XRSF NSINKD NSINK VSS sky130_fd_pr__res_high_po w=0.35 l=25.8635
* cascode gates, from diodes of the sources' own type at a higher density as in fe_stage1
* (the top sources at 13x), so the headroom grows when cold; every source and cascode stays
* VDSAT + 0.1 V or more out of triode during a full-scale pulse at ss, 1.62 V, -40 C
XMPVN VBN IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VBN's diode sits on 8.25k, the same drop as under the sinks, so the sinks keep their drain voltage
XMNVD VBN VBN SRCVB VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XRVB SRCVB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=34.59
XMNVP VBP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* VBP's diode is narrower than the unit, so the fold nodes idle lower and leave the top sources
* room while the rising side's cascode carries up to twice its idle current
XMPVD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* input pair, 300/0.15, wide for a low VGS at VCM = 0.81 V
XMINP FOLDN SPG TAILP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=15 mult=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMINN FOLDP SNG TAILN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=15 mult=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* one tail per side, 38 x unit, with R_deg 152 Ohm between the sources, so the pair stays linear
* further while a full-scale edge steers most of a side's current. R_deg carries no DC, so it costs no
* headroom. On the steepest edge of a full-scale triangle at slow one side of the pair falls to 48 uA.
* With R_d at 1.25k, 300 Ohm instead of 152 raised the ENI at fast by 2 nA for little linearity.
XMTAILP TAILP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=19 mult=19 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAILN TAILN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=19 mult=19 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRDEG TAILP TAILN VSS sky130_fd_pr__res_high_po w=5.73 l=1.4

* top sources, 57 x unit, the tail and the output branch less the CMFB share
XMTOPP FOLDP IB VDD VDD sky130_fd_pr__pfet_01v8 w=32.7 l=0.5 m=14 mult=14 ad=9.483 as=9.483 pd=65.98 ps=65.98
XMTOPN FOLDN IB VDD VDD sky130_fd_pr__pfet_01v8 w=32.7 l=0.5 m=14 mult=14 ad=9.483 as=9.483 pd=65.98 ps=65.98
* CMFB-controlled top sources, 4.4 x the CMFB diode, about 140 uA at balance
XMTOPCP FOLDP CMG VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=0.5 ad=20.3 as=20.3 pd=140.58 ps=140.58
XMTOPCN FOLDN CMG VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=0.5 ad=20.3 as=20.3 pd=140.58 ps=140.58
* PMOS cascodes, at the density of the sinks' branch
XMPCP OUTP VBP FOLDP VDD sky130_fd_pr__pfet_01v8 w=95 l=0.15 ad=27.55 as=27.55 pd=190.58 ps=190.58
XMPCN OUTN VBP FOLDN VDD sky130_fd_pr__pfet_01v8 w=95 l=0.15 ad=27.55 as=27.55 pd=190.58 ps=190.58
* NMOS cascodes and sinks, 29 x unit. The branch current is the most the falling output can sink,
* and a full-scale edge at slow draws on it for XCD (12 pF per side for the differential signal), the
* ADC load, C_f2 and R_f2. At slow the branch idles at 176 uA, and on that edge the falling side's
* PMOS cascode bottoms at 17 uA.
* 285 Ohm under each sink (gm R near 2.4) cuts the sinks' noise current, the largest of the OTA's own.
XMNCP OUTP VBN SINKP VSS sky130_fd_pr__nfet_01v8 w=47.5 l=0.15 ad=13.775 as=13.775 pd=95.58 ps=95.58
XMNCN OUTN VBN SINKN VSS sky130_fd_pr__nfet_01v8 w=47.5 l=0.15 ad=13.775 as=13.775 pd=95.58 ps=95.58
XMSINKP SINKP NSINK SRCP VSS sky130_fd_pr__nfet_01v8 w=290 l=0.5 ad=84.1 as=84.1 pd=580.58 ps=580.58
XRSP SRCP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=3.731
XMSINKN SINKN NSINK SRCN VSS sky130_fd_pr__nfet_01v8 w=290 l=0.5 ad=84.1 as=84.1 pd=580.58 ps=580.58
XRSN SRCN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=3.731
* 6.7 pF across the outputs sets the loop crossover, which is part of the shaping and holds the
* closed-loop noise bandwidth down. It trades ENI at fast against linearity at slow, where a
* full-scale edge steers most of the pair's current: with R_d at 2.0k, 6.0 pF read 98.5 nA and 0.80%,
* 6.7 pF 96.8 nA and 0.88%, and 7.4 pF 95.2 nA and 0.97%.
XCD1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.2361 l=27.2361
XCD2 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.2361 l=27.2361
XCD3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.2361 l=27.2361
XCD4 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.2361 l=27.2361
XCD5 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=19.259 l=19.259

* common-mode feedback: resistive sense, NMOS pair against VCM, the reference side diode sets part of the top current
* 40k each
XRCMP OUTP CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=41.9712
XRCMN OUTN CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=41.9712
* 128 fF across each sense resistor, a zero near 30 MHz for the common-mode loop's phase
XCCMP OUTP CMSENSE sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCCMN OUTN CMSENSE sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* 40 uA per side, short and wide for a low VGS at VCM
XMCMS CMA CMSENSE CMTAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCMR CMO VCM CMTAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCMT CMTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMCMLA CMA CMA VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* reference side diode, drives CMO; a low mirror ratio keeps the CMG pole above the loop's crossover
XMCMLB CMO CMO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads until the block is drawn
Cw_OUTP OUTP VSS 20f
Cw_OUTN OUTN VSS 20f
Cw_SP SP VSS 10f
Cw_SN SN VSS 10f
Cw_SPG SPG VSS 5f
Cw_SNG SNG VSS 5f
Cw_FOLDP FOLDP VSS 10f
Cw_FOLDN FOLDN VSS 10f
Cw_TAILP TAILP VSS 5f
Cw_TAILN TAILN VSS 5f
Cw_SINKP SINKP VSS 5f
Cw_SINKN SINKN VSS 5f
Cw_SRCP SRCP VSS 5f
Cw_SRCN SRCN VSS 5f
Cw_NSINK NSINK VSS 10f
Cw_NSINKD NSINKD VSS 5f
Cw_SRCD SRCD VSS 5f
Cw_SRCVB SRCVB VSS 5f
Cw_CMO CMO VSS 5f
Cw_CMG CMG VSS 10f
Cw_CMSENSE CMSENSE VSS 5f
Cw_VBN VBN VSS 10f
Cw_VBP VBP VSS 10f
Cw_NBIAS NBIAS VSS 10f
Cw_IB IB VSS 10f
.ends fe_stage2
