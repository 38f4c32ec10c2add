* fe_capdac_gnd: trim array of unit plates from A switched to VSS, for CT and the tuner's replica
* The fixed part goes to B, which may be VDD or VSS.
.subckt fe_capdac_gnd A B C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS cnom=1p

* fixed part, 31 unit plates
XCB A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.35*cnom*1e15/31)} l={sqrt(0.35*cnom*1e15/31)} m=31 mult=31

* switched bits of 1 to 16 unit plates, unit 0.7 cnom / 31
XBIT0 A C0 VSS fe_capdac_gnd_bit unit={0.7*cnom/31} count=1
XBIT1 A C1 VSS fe_capdac_gnd_bit unit={0.7*cnom/31} count=2
XBIT2 A C2 VSS fe_capdac_gnd_bit unit={0.7*cnom/31} count=4
XBIT3 A C3 VSS fe_capdac_gnd_bit unit={0.7*cnom/31} count=8
XBIT4 A C4 VSS fe_capdac_gnd_bit unit={0.7*cnom/31} count=16
.ends fe_capdac_gnd

* one bit: unit plates from A, NMOS to VSS; 5 um per pF keeps R_on C near 0.12 ns at ss
.subckt fe_capdac_gnd_bit A EN VSS unit=100f count=1
XC A X sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit*1e15/2)} l={sqrt(unit*1e15/2)} m={count} mult={count}
XMN X EN VSS VSS sky130_fd_pr__nfet_01v8 w={max(0.42, 5*count*unit*1e12)} l=0.15
+ ad={0.29*max(0.42, 5*count*unit*1e12)} as={0.29*max(0.42, 5*count*unit*1e12)}
+ pd={2*(max(0.42, 5*count*unit*1e12)+0.29)} ps={2*(max(0.42, 5*count*unit*1e12)+0.29)}
.ends fe_capdac_gnd_bit
