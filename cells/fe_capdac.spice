* fe_capdac: binary trim array, 0.70 to 1.40 of cnom in 31 steps

.subckt fe_capdac A B C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS cnom=1p

* fixed part, 0.70 cnom as four equal plates
XCB1 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}
XCB2 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}
XCB3 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}
XCB4 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}

* switched bits, unit 0.7 cnom / 31
XBIT0 A B C0 C0B VDD VSS fe_capdac_bit cbit={1*0.7*cnom/31}
XBIT1 A B C1 C1B VDD VSS fe_capdac_bit cbit={2*0.7*cnom/31}
XBIT2 A B C2 C2B VDD VSS fe_capdac_bit cbit={4*0.7*cnom/31}
XBIT3 A B C3 C3B VDD VSS fe_capdac_bit cbit={8*0.7*cnom/31}
XBIT4 A B C4 C4B VDD VSS fe_capdac_bit cbit={16*0.7*cnom/31}
.ends fe_capdac

* one bit: plate from A to a private node, transmission gate from there to B
* switch widths follow the bit (3 um NMOS and 6 um PMOS per pF keep R_on C under 0.5 ns)
.subckt fe_capdac_bit A B EN ENB VDD VSS cbit=100f
XC A X sky130_fd_pr__cap_mim_m3_1 w={sqrt(cbit*1e15/2)} l={sqrt(cbit*1e15/2)}
XMN X EN B VSS sky130_fd_pr__nfet_01v8 w={max(0.42, 3*cbit*1e12)} l=0.15
+ ad={0.29*max(0.42, 3*cbit*1e12)} as={0.29*max(0.42, 3*cbit*1e12)}
+ pd={2*(max(0.42, 3*cbit*1e12)+0.29)} ps={2*(max(0.42, 3*cbit*1e12)+0.29)}
XMP X ENB B VDD sky130_fd_pr__pfet_01v8 w={max(0.84, 6*cbit*1e12)} l=0.15
+ ad={0.29*max(0.84, 6*cbit*1e12)} as={0.29*max(0.84, 6*cbit*1e12)}
+ pd={2*(max(0.84, 6*cbit*1e12)+0.29)} ps={2*(max(0.84, 6*cbit*1e12)+0.29)}
.ends fe_capdac_bit
