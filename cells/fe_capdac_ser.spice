* fe_capdac_ser: trim array of series plates with the middle switched to VSS, for C_f1 between an output
* and a virtual ground. A bit counts when its switch is open, so the switch gate is the inverted code bit.
* The closed switch leaves each plate as a load on its own driven node.
.subckt fe_capdac_ser A B C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS cnom=1p

* fixed part, 0.70 cnom as four equal plates
XCB1 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}
XCB2 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}
XCB3 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}
XCB4 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}

XBIT0 A B C0B VSS fe_capdac_ser_bit cbit={1*0.7*cnom/31}
XBIT1 A B C1B VSS fe_capdac_ser_bit cbit={2*0.7*cnom/31}
XBIT2 A B C2B VSS fe_capdac_ser_bit cbit={4*0.7*cnom/31}
XBIT3 A B C3B VSS fe_capdac_ser_bit cbit={8*0.7*cnom/31}
XBIT4 A B C4B VSS fe_capdac_ser_bit cbit={16*0.7*cnom/31}
.ends fe_capdac_ser

* one bit: two plates of 2 cbit each; 5 um per pF of cbit keeps R_on 2 cbit near 0.25 ns at ss
.subckt fe_capdac_ser_bit A B ENB VSS cbit=100f
XCA A M sky130_fd_pr__cap_mim_m3_1 w={sqrt(cbit*1e15)} l={sqrt(cbit*1e15)}
XCB M B sky130_fd_pr__cap_mim_m3_1 w={sqrt(cbit*1e15)} l={sqrt(cbit*1e15)}
XMN M ENB VSS VSS sky130_fd_pr__nfet_01v8 w={max(0.42, 5*cbit*1e12)} l=0.15
+ ad={0.29*max(0.42, 5*cbit*1e12)} as={0.29*max(0.42, 5*cbit*1e12)}
+ pd={2*(max(0.42, 5*cbit*1e12)+0.29)} ps={2*(max(0.42, 5*cbit*1e12)+0.29)}
.ends fe_capdac_ser_bit
