* fe_cr: C-R coupling between the shaper stages

.subckt fe_cr VDD VSS INP INN OUTP OUTN VCM1 RSTE RSTEB C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B

* R_d 2.0k, the input resistor of stage 2 (gain R_f2/R_d)
* Below the first 2.5k because R_d's noise reaches the output through stage 2's whole gain, and not
* lower because C_c's current at a full-scale edge comes from stage 1's output branches, which run out
* at slow: with R_d at 1.25k the linearity bench read 1.70% there (4.5% lost at full scale after the
* C-R while stage 1's own peak stayed linear), at 1.6k 1.03% and at 2.0k 0.80%.
XRDP INP XP VSS sky130_fd_pr__res_high_po w=1.41 l=7.466
XRDN INN XN VSS sky130_fd_pr__res_high_po w=1.41 l=7.466
* C_c array, 6.56 pF at code 15.5, so R_d C_c is about 13.1 ns; switches on the virtual-ground side.
* C_c and C_f2 are 4% short of stage 1's time constant, which centred the chain with the extracted
* stage 1 in the peaking-time row at the landing.
XCCP XP OUTP C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS fe_capdac cnom=6.25p
XCCN XN OUTN C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS fe_capdac cnom=6.25p

* reset: the coupling nodes meet at stage 1's output common mode (VCM1), inside the band where
* switches on the substrate are off at ss and -40 C, so both halves sit in wells at that level
* The wells reach VCM1 through about 80k, because a coupling node driven a diode drop below VCM1
* forward-biases the NMOS drain into its p-well, and the divider must not carry that current.
XRWC VCM1 WELLC VSS sky130_fd_pr__res_high_po w=0.35 l=82
XMRN XP RSTE XN WELLC sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP XP RSTEB XN WELLC sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* estimated wire loads until the block is drawn
Cw_XP XP VSS 10f
Cw_XN XN VSS 10f
Cw_WELLC WELLC VSS 5f
.ends fe_cr
