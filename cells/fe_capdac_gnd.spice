* fe_capdac_gnd: trim array of plates from A switched to VSS, for CT and the tuner's replica
* The fixed part goes to B, which may be VDD or VSS.
.subckt fe_capdac_gnd A B C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS cnom=1p

* fixed part, 0.70 cnom as four equal plates
XCB1 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}
XCB2 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}
XCB3 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}
XCB4 A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.7*cnom*1e15/8)} l={sqrt(0.7*cnom*1e15/8)}

XBIT0 A C0 VSS fe_capdac_gnd_bit cbit={1*0.7*cnom/31}
XBIT1 A C1 VSS fe_capdac_gnd_bit cbit={2*0.7*cnom/31}
XBIT2 A C2 VSS fe_capdac_gnd_bit cbit={4*0.7*cnom/31}
XBIT3 A C3 VSS fe_capdac_gnd_bit cbit={8*0.7*cnom/31}
XBIT4 A C4 VSS fe_capdac_gnd_bit cbit={16*0.7*cnom/31}
.ends fe_capdac_gnd

* one bit: plate from A, NMOS to VSS; 5 um per pF keeps R_on C near 0.12 ns at ss
.subckt fe_capdac_gnd_bit A EN VSS cbit=100f
XC A X sky130_fd_pr__cap_mim_m3_1 w={sqrt(cbit*1e15/2)} l={sqrt(cbit*1e15/2)}
XMN X EN VSS VSS sky130_fd_pr__nfet_01v8 w={max(0.42, 5*cbit*1e12)} l=0.15
+ ad={0.29*max(0.42, 5*cbit*1e12)} as={0.29*max(0.42, 5*cbit*1e12)}
+ pd={2*(max(0.42, 5*cbit*1e12)+0.29)} ps={2*(max(0.42, 5*cbit*1e12)+0.29)}
.ends fe_capdac_gnd_bit
