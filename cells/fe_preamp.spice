* fe_preamp: regulated common-gate preamplifier with its filtered replica

.subckt fe_preamp VDD VSS IN OUTPRE REFPRE IB PDI PDBI RSTE C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B BO CGG

* bias from fe_bias (10 uA sunk from IB)
XMPD IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPN NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W/L of 3/4, so the sink that mirrors it keeps a low gm and little noise but leaves IN out of triode
* at ff and 85 C, where a 2/4 diode put it 0.8 mV into triode at idle; L = 4 matches the sink
XMND NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gate-line filters
* The sources and sinks multiply the reference's noise, and the replica cannot cancel it, so both
* lines are low-passed. Reset closes a bypass across each resistor, and the diodes then slew the
* whole line. The capacitors are MOS gates at the line's own overdrive, which give about twice the
* capacitance of a MIM plate for the charge that the diodes have to move at wake-up (1.9 pC for
* 3.5 pF on PG at slow). L = 2 keeps each capacitor's channel RC near 1 ns.
* 279 kOhm and about 3.4 pF of PMOS gate, two fifths of it in the sources at OUTPRE and REFPRE
XRFP IB PG VSS sky130_fd_pr__res_high_po w=0.35 l=300
XCFPM VDD PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 m=19 mult=19 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PG sits at 0.44 V at slow, where the NMOS conducts (780 Ohm), and at 0.96 V at fast, where the
* PMOS helps (1.4 and 6.7 kOhm). Their charges at RST release partly cancel.
XMBYP IB RSTE PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBYPP IB RSTEB PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 279 kOhm and 1.2 pF of NMOS gate; a larger capacitor leaves NG short of NB at RST release at slow,
* because the 1/2 diode has only about 35 uS
XRFN NB NG VSS sky130_fd_pr__res_high_po w=0.35 l=300
XCFNM VSS NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* A supply step raises the bias current (PG follows VDD by 98.9% at once, IB by 99.1% at DC) and
* NB with it at once. This small share of NG to VDD makes the sinks follow NB at the edge too, as
* the PMOS sources do, rather than some hundreds of nanoseconds later through the filter.
XCFNV NG VDD sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* NG sits near 0.90 V at ss and -40 C, where no switch on the substrate conducts, so this one sits in
* its own p-well tied to NB (9.5 kOhm there)
XMBYN NB RSTE NG NB sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* half-size dummy, which takes back most of the switch's charge at RST release
XMBYND NG RSTEB NG NB sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRI RSTEB RSTE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRIN RSTEB RSTE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* booster
* L = 0.5 for flicker noise and gain; wide, so its VGS and with it IN stay near 0.57 V at slow.
* 0.73 mA at tt (0.45 mA at slow), because its channel noise referred to IN and that of its load
* lead the preamplifier's share of the ENI at fast (33.5 and 18.5 nA rms at 0.5 mA).
XMB BO IN VSS BB sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=288 mult=288 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 75 times the bias diode; L stays 0.5, so the gate line can slew in reset
XMBL BO PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=75 mult=75 ad=2.32 as=2.32 pd=16.58 ps=16.58

* common-gate device
* wide, so it stays in weak inversion up to its quiescent current plus 250 uA
XMCG OUTPRE CGG IN IN sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=60 mult=60 ad=2.9 as=2.9 pd=20.58 ps=20.58

* quiescent sink at IN, 60 uA, which is also the common-gate device's idle current; L = 4 for little
* flicker noise
XMNS IN NG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PMOS source at OUTPRE, about 85 uA at tt
* L = 1 against the bias diode's 0.5, so the mirrored current falls by about 11% more from ss and
* -40 C to ff and 85 C than with L = 0.5. OUTPRE then idles 0.24 V below VDD at ff with low R, 1.62 V
* and 85 C, where this source keeps 104 mV above VDSAT, and 0.27 V at slow, where the booster load
* needs the room at a steady 250 uA. With L = 0.5 it idled 0.22 V below VDD at that hot corner, where
* the source's output conductance (68 uS, now 21 uS) shunted RT and the gain was 6% lower.
XMPS OUTPRE PG VDD VDD sky130_fd_pr__pfet_01v8 w=27.7 l=1 m=9 mult=9 ad=8.03 as=8.03 pd=55.98 ps=55.98

* RT, 6.5 kOhm drawn. A 250 uA triangle at slow takes OUTPRE down to 0.76 V, where the common-gate
* device keeps 0.15 V above its VDSAT. A steady current keeps it 50 mV clear only up to 221 uA.
XRT VDD OUTPRE VSS sky130_fd_pr__res_high_po w=1.41 l=27.4

* CT, 10.8 pF at code 15.5 (1.05 cnom), every plate to VDD
* OUTPRE falls from near VDD, so the bits are switched at VDD. Off plates switched at VSS were driven
* below VSS by a full-scale pulse and their switches conducted in reverse.
XCT OUTPRE VDD C0B C1B C2B C3B C4B fe_capdac_vdd cnom=10.33p

* replica for REFPRE
* A divider and a PMOS source at the main path's current density. Its DC level follows OUTPRE's idle
* through resistor ratios alone, and its DC resistance is half of RT, so REFPRE moves less when a
* steady input moves the summing nodes of stage 1.
* 3.6k to VDD and 32.4k to VSS, with 45 uA from five fingers of the source. The bottom resistor sets
* how far REFPRE follows VDD at DC. REFPRE idles 8 mV above OUTPRE at slow and 25 mV at fast, because
* on half of RT's resistance it moves half as far as OUTPRE with its source's current.
XRTR VDD REFPRE VSS sky130_fd_pr__res_high_po w=1.41 l=15.2
XRBR REFPRE REFB VSS sky130_fd_pr__res_high_po w=1.41 l=136.7
XMRB REFB PDBI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPSR REFPRE PG VDD VDD sky130_fd_pr__pfet_01v8 w=26.4 l=1 m=5 mult=5 ad=7.66 as=7.66 pd=53.38 ps=53.38
* An array on CT's code and law, switched at VDD as CT is, so REFPRE follows a VDD step with
* OUTPRE's time constant at every code. 16.8 pF at code 14 (tt).
XCR REFPRE VDD C0B C1B C2B C3B C4B fe_capdac_vdd cnom=16.5p
* 1.45 pF to VSS stands for what OUTPRE has to nodes other than VDD, mostly the common-gate device's
* drain, so both nodes take the same share of a VDD edge
XCRS REFPRE VSS sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9

* booster body bias
* The booster sits in its own p-well, forward biased by about 0.25 V, which lowers its VGS and with
* it IN. The level is a fraction of an NMOS diode's VGS on a mirrored current, so it does not follow
* VDD. It sits at 0.27 V at slow, where the stack is short of room, and at 0.23 V at fast, where the
* junction leaks. IN follows BB by about 0.24, so the filter goes to VSS. To VDD it made a supply
* step look like a detector charge.
XMBBS BBD PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBBD BBD BBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBBT BBD BBS VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRBBB BBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60
* 200k and 10 pF, below the shaper's band
XRBBF BBS BB VSS sky130_fd_pr__res_high_po w=0.35 l=215
XCBB BB VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8 mult=8
* A step on VDD raises the booster load's current through its output conductance, and IN with it.
* 0.72 pF of BB's capacitance goes to VDD, so BB rises with the edge and holds IN still through the
* body effect until the load's change has become slow enough for the shaper to ignore.
XCBBV BB VDD sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* In reset a copy at four times the current drives BB directly, so the filter is charged at wake-up.
XMBRS BRS PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBRE BRD RSTEB BRS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBRD BRD BRD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBRT BRD BRB VSS sky130_fd_pr__res_high_po w=1.41 l=108
XRBRB BRB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=60
XMBRB BRB RSTE BB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
XMPU1 IB PDBI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.35 um on the filtered lines, because 0.15 um leakage at ff and 85 C would drop millivolts across
* the filter resistors and move the mirrored currents
XMPU2 PG PDBI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD1 NB PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD3 NG PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 BO PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IN is held low, because the common-gate device's leakage would otherwise charge the sensor to
* about 1.5 V, and the sink alone takes microseconds to bring it back after wake-up
XMPD4 IN PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads until the block is drawn
Cw_in IN VSS 20f
Cw_outpre OUTPRE VSS 20f
Cw_refpre REFPRE VSS 20f
Cw_bo BO VSS 5f
Cw_cgg CGG VSS 10f
Cw_ib IB VSS 10f
Cw_nb NB VSS 10f
Cw_pg PG VSS 10f
Cw_ng NG VSS 10f
Cw_bb BB VSS 10f
.ends fe_preamp
