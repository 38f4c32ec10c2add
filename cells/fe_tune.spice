* fe_tune: replica RC with comparator for the time-constant calibration

.subckt fe_tune VDD VSS PDBI CALRST CALGO STROBE C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B CMP
* replica array size
* R_rep is 9.7 kOhm drawn, so R_rep C_rep is about 20.6 ns at code 15.5 at tt, with the node's parasitics.
.param cnom_rep=1.942p
* threshold divider, VTH = 0.6046 VDD
* The comparator trips at R_rep C_rep = 21.2 ns at tt, which is 21 ns plus half a step, so the SAR error
* is symmetric. The charge lasts about 19.6 ns of the 20 ns period.
.param lth_top=97.11 lth_bot=148.49

* replica charge switch, about 1% of R_rep at ss and 1.62 V
XMGO RTOP GOB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* its own gate driver, so the gate edge takes about 0.2 ns and not 1 ns through the input inverter
XMGDN GOB CALGO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGDP GOB CALGO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica resistor, same width as the shaper resistors
XRREP RTOP VREP VSS sky130_fd_pr__res_high_po w=1.41 l=42
* replica array, switched at VSS
XCREP VREP VSS C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS fe_capdac_gnd cnom={cnom_rep}
* discharge switch, about 1.2 ns with the largest code
* PDBI opens it in power-down. Otherwise a CALRST held high would pull R_rep's top to VSS and the
* charge switch would leak about 1.6 uA at ff, 1.98 V, 85 C.
XMRST VREP CALRST RSTF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRSTPD RSTF PDBI VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* threshold divider, cut at its foot in power-down
XRTHTOP VDD VTH VSS sky130_fd_pr__res_high_po w=1.41 l={lth_top}
XRTHBOT VTH FTH VSS sky130_fd_pr__res_high_po w=1.41 l={lth_bot}
XMFTH FTH PDBI VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* holds the threshold against kickback, settles in about 27 ns
* About as large as the replica at the trip point, so that the pair's kickback is common mode.
XCTH VTH VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* comparator clock
* The comparator fires only once the charge switch is seen off, and then after a delay that lets the
* top of R_rep share its charge with the replica, so the decision does not hang on which of CAL_GO
* and CAL_STROBE arrives first. The off detector is a strong PMOS against a weak NMOS, so it trips
* near the gate level where the charge switch itself stops conducting. From that gate at 90% to the
* clock at half VDD takes 2.9 ns at fast, 4.1 ns at tt and 6.8 ns at slow.
* Logic PMOS use l=0.35 because at l=0.15 they leak about 50 nA per um at ff, 85 C.
XMOFN OFFB GOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFP OFFB GOB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1N D1 OFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1P D1 OFFB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 8 fF loads set most of the delay
XCD1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMD2N D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2P D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD2 D2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMD3N D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3P D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NAND of STROBE and the delayed off signal, then the clock driver
XMNA1 CLKB STROBE NAND1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA2 NAND1 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA3 CLKB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA4 CLKB D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCKN CLK CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCKP CLK CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* StrongARM comparator
XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, 8 um2 each for offset, about 2.0 mV sigma with the latch below at slow
XMIP XA VREP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIN XB VTH TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* latch, 0.5 um long because at 0.15 um its mismatch gave most of the offset
XMNA OUTM OUTP XA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB OUTP OUTM XB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA OUTM OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB OUTP OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRA OUTM CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC XA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD XB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* They keep the latch off the comparator outputs. With the latch on them directly, its state
* loaded the two sides unequally and gave about 12 mV of hysteresis.
XMSN SET OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSP SET OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN RESET OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMRP RESET OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch of two NOR gates, holds the decision through the reset phase
XML1N Q RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XML2N Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XML1P L1 RESET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2P Q QB L1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML3N QB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XML4N QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XML3P L2 SET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML4P QB Q L2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer, drives the route to the sequencer
XMBN CMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP CMP QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads until the block is drawn
Cw_RTOP RTOP VSS 5f
Cw_VREP VREP VSS 10f
Cw_VTH VTH VSS 10f
Cw_FTH FTH VSS 2f
Cw_RSTF RSTF VSS 1f
Cw_GOB GOB VSS 5f
Cw_OFFB OFFB VSS 2f
Cw_D1 D1 VSS 2f
Cw_D2 D2 VSS 2f
Cw_D3 D3 VSS 2f
Cw_CLKB CLKB VSS 2f
Cw_CLK CLK VSS 5f
Cw_TAIL TAIL VSS 3f
Cw_XA XA VSS 2f
Cw_XB XB VSS 2f
Cw_OUTM OUTM VSS 3f
Cw_OUTP OUTP VSS 3f
Cw_SET SET VSS 2f
Cw_RESET RESET VSS 2f
Cw_Q Q VSS 3f
Cw_QB QB VSS 3f
Cw_CMP CMP VSS 20f
.ends fe_tune
