* fe_capdac: binary trim array, 0.70 to 1.40 of cnom in 31 steps, single plates switched at B
* For arrays whose B end is stage 2's virtual ground, exactly VCM. fe_capdac_hi (PMOS at stage 1's virtual
* ground) and fe_capdac_gnd (NMOS at VSS) follow the same law of code.
* Every plate is one unit square, so the MIM's edge term scales with the code as the area does. mult
* gives the kit's mismatch of the plates in parallel.

.subckt fe_capdac A B C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B VDD VSS cnom=1p

* fixed part, 31 unit plates
XCB A B sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.35*cnom*1e15/31)} l={sqrt(0.35*cnom*1e15/31)} m=31 mult=31

* switched bits of 1 to 16 unit plates, unit 0.7 cnom / 31
XBIT0 A B C0 fe_capdac_vg unit={0.7*cnom/31} count=1
XBIT1 A B C1 fe_capdac_vg unit={0.7*cnom/31} count=2
XBIT2 A B C2 fe_capdac_vg unit={0.7*cnom/31} count=4
XBIT3 A B C3 fe_capdac_vg unit={0.7*cnom/31} count=8
XBIT4 A B C4 fe_capdac_vg unit={0.7*cnom/31} count=16
.ends fe_capdac

* one bit: unit plates from A to a private node, NMOS from there to B
* The NMOS sits in an isolated p-well tied to B. Without body effect it conducts at about 10 kOhm um
* with 0.81 V of gate drive at ss and -40 C, where a transmission gate on the substrate is off.
* 25 um per pF aims at an R_on C near 0.4 ns there. No switch is narrower than 1 um, because narrower
* ones have a higher threshold, and C_f2's one-unit bit then lagged its law by a tenth of a step.
* Small switches come out slower than aimed. C_f2's bit 1 (1.32 um for two 26 fF units at cnom 1.169 pF)
* reads 15.5 kOhm at ss, 1.62 V and -40 C, in weak inversion, an R_on C of 0.82 ns there
* (stage1_swing bench). The trim rows still read 2.6 to 2.9% a step at slow.
.subckt fe_capdac_vg A B EN unit=100f count=1
XC A X sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit*1e15/2)} l={sqrt(unit*1e15/2)} m={count} mult={count}
XMN X EN B B sky130_fd_pr__nfet_01v8 w={max(1, 25*count*unit*1e12)} l=0.15
+ ad={0.29*max(1, 25*count*unit*1e12)} as={0.29*max(1, 25*count*unit*1e12)}
+ pd={2*(max(1, 25*count*unit*1e12)+0.29)} ps={2*(max(1, 25*count*unit*1e12)+0.29)}
.ends fe_capdac_vg
