* fe_capdac_hi: trim array of unit plates switched at B by PMOS, for C_f1, whose B end is stage 1's
* virtual ground in the upper half of the supply (1.15 V at ss, 1.62 V, -40 C)
.subckt fe_capdac_hi A B C0B C1B C2B C3B C4B cnom=1p

* fixed part, 31 unit plates
XCB A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.35*cnom*1e15/31)} l={sqrt(0.35*cnom*1e15/31)} m=31 mult=31

* switched bits of 1 to 16 unit plates, unit 0.7 cnom / 31
XBIT0 A B C0B fe_capdac_hi_bit unit={0.7*cnom/31} count=1
XBIT1 A B C1B fe_capdac_hi_bit unit={0.7*cnom/31} count=2
XBIT2 A B C2B fe_capdac_hi_bit unit={0.7*cnom/31} count=4
XBIT3 A B C3B fe_capdac_hi_bit unit={0.7*cnom/31} count=8
XBIT4 A B C4B fe_capdac_hi_bit unit={0.7*cnom/31} count=16
.ends fe_capdac_hi

* one bit: unit plates from A to a private node, PMOS from there to B in an n-well tied to B
* About 20 kOhm um at 1.1 V with the gate at VSS at ss and -40 C, so 40 um per pF keeps R_on C
* under 0.5 ns there.
.subckt fe_capdac_hi_bit A B ENB unit=100f count=1
XC A X sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit*1e15/2)} l={sqrt(unit*1e15/2)} m={count} mult={count}
XMP X ENB B B sky130_fd_pr__pfet_01v8 w={max(0.42, 40*count*unit*1e12)} l=0.15
+ ad={0.29*max(0.42, 40*count*unit*1e12)} as={0.29*max(0.42, 40*count*unit*1e12)}
+ pd={2*(max(0.42, 40*count*unit*1e12)+0.29)} ps={2*(max(0.42, 40*count*unit*1e12)+0.29)}
.ends fe_capdac_hi_bit
