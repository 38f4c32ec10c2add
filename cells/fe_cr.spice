* fe_cr: C-R coupling between the shaper stages

.subckt fe_cr VDD VSS INP INN OUTP OUTN RSTE RSTEB C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B

* R_d 2.5k, the input resistor of stage 2 (gain R_f2/R_d)
XRDP INP XP VSS sky130_fd_pr__res_high_po w=1.41 l=9.6333
XRDN INN XN VSS sky130_fd_pr__res_high_po w=1.41 l=9.6333
* C_c array, 1.05 cnom at code 15.5 gives R_d C_c = 21 ns; switches on the virtual-ground side
XCCP XP OUTP C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS fe_capdac cnom=5.84p
XCCN XN OUTN C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS fe_capdac cnom=5.84p

* reset: the coupling nodes meet at stage 1 output common mode (about VDD - 0.7 V),
* where only the PMOS half conducts well
XMRN XP RSTE XN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRP XP RSTEB XN VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads until the block is drawn
Cw_XP XP VSS 10f
Cw_XN XN VSS 10f
.ends fe_cr
