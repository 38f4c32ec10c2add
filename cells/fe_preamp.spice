* fe_preamp: regulated common-gate preamplifier with its filtered replica

.subckt fe_preamp VDD VSS IN OUTPRE REFPRE IB PDI PDBI RSTE C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B BO CGG

* bias from fe_bias (10 uA sunk from IB)
* 16/1 keeps the diode's overdrive near 0.15 V, the headroom that the PMOS source has at OUTPRE
XMPD IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPN NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1/2 NMOS diode at 0.38 V overdrive, so the sinks that mirror it 12 times have a low gm and little noise
XMND NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias noise filters
* The sources and sinks here multiply the reference's noise by 12 to 50, and the replica cannot cancel
* it because REFPRE has a slower pole than OUTPRE, so both gate lines are low-passed (about 0.4 MHz
* for the PMOS line with its gate load, about 1.3 MHz for the NMOS line).
* Reset closes a bypass across each resistor. The 10 uA diode then slews the whole gate line, so its
* capacitor stays near 1 pF to keep that under 400 ns.
XRFP IB PG VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCFP PG VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMBYP IB RSTE PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFN NB NG VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCFN NG VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMBYN NB RSTE NG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* booster
* 0.5 mA near weak inversion gives about 9.5 mS, for a series noise near 1.2 nV/rtHz
XMB BO IN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 m=48 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 50 times the bias diode, 0.5 mA
XMBL BO PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=50 ad=2.32 as=2.32 pd=16.58 ps=16.58

* common-gate device
* wide, so it stays in weak inversion up to 370 uA and leaves OUTPRE room above IN
XMCG OUTPRE CGG IN IN sky130_fd_pr__nfet_01v8 w=10 l=0.3 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* quiescent sink at IN, 120 uA
* long and at 0.38 V overdrive to keep its current noise low; IN leaves it 0.2 V of headroom
XMNS IN NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS source at OUTPRE, 140 uA, so RT carries only about 40 uA and OUTPRE idles 0.3 V below VDD
XMPS OUTPRE PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=14 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RT, 7.7 kOhm drawn; stage 1 loads OUTPRE with about 3.6 kOhm, so the total is about 2.45 kOhm
XRT VDD OUTPRE VSS sky130_fd_pr__res_high_po w=1.41 l=32.5

* CT, 12.2 pF at code 15.5 (1.05 cnom); fixed part to VDD, bits switched at VSS
XCT OUTPRE VDD C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS fe_capdac_gnd cnom=11.6p

* replica for REFPRE: same source, cascode, sink and RT, no input
XMCGR REFPRE CGG INR INR sky130_fd_pr__nfet_01v8 w=10 l=0.3 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNSR INR NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSR REFPRE PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=14 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRTR VDD REFPRE VSS sky130_fd_pr__res_high_po w=1.41 l=32.5
* 25 pF with 2.45 kOhm is a 60 ns pole, so REFPRE noise falls off below the shaper's band
* and REFPRE settles long before reset is released
XCR1 REFPRE VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=20

* power-down clamps
XMPU1 IB PDBI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the clamps on the filtered lines are 0.35 um long, because 0.15 um leakage at ff and 85 C would
* drop millivolts across the filter resistors and move the mirrored currents
XMPU2 PG PDBI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD1 NB PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD3 NG PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 BO PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
.ends fe_preamp
