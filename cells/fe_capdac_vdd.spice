* fe_capdac_vdd: trim array of unit plates from A switched to VDD by PMOS, for CT and REFPRE's
* capacitor, whose A end falls from near VDD with the signal
.subckt fe_capdac_vdd A VDD C0B C1B C2B C3B C4B cnom=1p

* fixed part, 31 unit plates
XCB A VDD sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.35*cnom*1e15/31)} l={sqrt(0.35*cnom*1e15/31)} m=31 mult=31

* switched bits of 1 to 16 unit plates, unit 0.7 cnom / 31
XBIT0 A VDD C0B fe_capdac_vdd_bit unit={0.7*cnom/31} count=1
XBIT1 A VDD C1B fe_capdac_vdd_bit unit={0.7*cnom/31} count=2
XBIT2 A VDD C2B fe_capdac_vdd_bit unit={0.7*cnom/31} count=4
XBIT3 A VDD C3B fe_capdac_vdd_bit unit={0.7*cnom/31} count=8
XBIT4 A VDD C4B fe_capdac_vdd_bit unit={0.7*cnom/31} count=16
.ends fe_capdac_vdd

* one bit: unit plates from A, PMOS to VDD in the VDD well
* An off plate follows A down from VDD and stays between the rails, so its switch never conducts in
* reverse. The gate swings the whole supply, and 15 um per pF keeps R_on C near 0.12 ns at ss, 1.62 V
* and -40 C.
.subckt fe_capdac_vdd_bit A VDD ENB unit=100f count=1
XC A X sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit*1e15/2)} l={sqrt(unit*1e15/2)} m={count} mult={count}
XMP X ENB VDD VDD sky130_fd_pr__pfet_01v8 w={max(0.42, 15*count*unit*1e12)} l=0.15
+ ad={0.29*max(0.42, 15*count*unit*1e12)} as={0.29*max(0.42, 15*count*unit*1e12)}
+ pd={2*(max(0.42, 15*count*unit*1e12)+0.29)} ps={2*(max(0.42, 15*count*unit*1e12)+0.29)}
.ends fe_capdac_vdd_bit
