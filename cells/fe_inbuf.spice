* fe_inbuf: input inverters for every digital pin of the macro

.subckt fe_inbuf VDD VSS PD RST CAL_RST CAL_GO CAL_STROBE CODE0 CODE1 CODE2 CODE3 CODE4
+ PDI PDBI RSTE RSTEB CALRST CALGO CALGOB STROBE STROBEB C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B

* power-down
* every gate here is 0.35 um long, because 0.15 um PMOS leak about 50 nA/um at ff and 85 C
XPD1 PD PDB1 VDD VSS fe_inv wn=0.5 wp=1
XPD2 PDB1 PDI VDD VSS fe_inv wn=2 wp=4
XPD3 PDI PDBI VDD VSS fe_inv wn=2 wp=4

* reset, forced open in power-down whatever RST says
XRS1 RST RSTB1 VDD VSS fe_inv wn=0.5 wp=1
* NOR of not-RST and PD
XRN1 NOR1 RSTB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 RSTE0 PDI NOR1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN3 RSTE0 RSTB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN4 RSTE0 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset switches of three blocks hang on these two lines
XRS2 RSTE0 RSTEB VDD VSS fe_inv wn=2 wp=4
XRS3 RSTEB RSTE VDD VSS fe_inv wn=4 wp=8

* calibration controls
XCR1 CAL_RST CALRSTB VDD VSS fe_inv wn=0.5 wp=1
XCR2 CALRSTB CALRST VDD VSS fe_inv wn=1 wp=2
XCG1 CAL_GO CALGOB VDD VSS fe_inv wn=0.5 wp=1
XCG2 CALGOB CALGO VDD VSS fe_inv wn=1 wp=2
XST1 CAL_STROBE STROBEB VDD VSS fe_inv wn=0.5 wp=1
XST2 STROBEB STROBE VDD VSS fe_inv wn=1 wp=2

* trim code; each line drives the switches of six arrays
XC01 CODE0 C0B VDD VSS fe_inv wn=2 wp=4
XC02 C0B C0 VDD VSS fe_inv wn=2 wp=4
XC11 CODE1 C1B VDD VSS fe_inv wn=2 wp=4
XC12 C1B C1 VDD VSS fe_inv wn=2 wp=4
XC21 CODE2 C2B VDD VSS fe_inv wn=2 wp=4
XC22 C2B C2 VDD VSS fe_inv wn=2 wp=4
XC31 CODE3 C3B VDD VSS fe_inv wn=2 wp=4
XC32 C3B C3 VDD VSS fe_inv wn=2 wp=4
XC41 CODE4 C4B VDD VSS fe_inv wn=2 wp=4
XC42 C4B C4 VDD VSS fe_inv wn=2 wp=4

* estimated wire loads until the block is drawn
Cw_rste RSTE VSS 30f
Cw_rsteb RSTEB VSS 30f
Cw_pdi PDI VSS 30f
Cw_pdbi PDBI VSS 30f
Cw_c0 C0 VSS 30f
Cw_c1 C1 VSS 30f
Cw_c2 C2 VSS 30f
Cw_c3 C3 VSS 30f
Cw_c4 C4 VSS 30f
Cw_c0b C0B VSS 30f
Cw_c1b C1B VSS 30f
Cw_c2b C2B VSS 30f
Cw_c3b C3B VSS 30f
Cw_c4b C4B VSS 30f
.ends fe_inbuf

.subckt fe_inv A Y VDD VSS wn=0.5 wp=1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends fe_inv
