* stage 1 on its own: supply, bias and code lines, the preamplifier's source impedances and the C-R's load

Vdd vdd 0 {vdd}

* bias, common mode and code lines from the macro's own blocks, awake and out of reset
XIN vdd 0 0 0 0 0 0 code0 code1 code2 code3 code4 pdi pdbi rste rsteb calrst calgo calgob strobe strobeb
+ c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b fe_inbuf
XBIAS vdd 0 pdi pdbi ib_pre ib_s1 ib_s2 vcm vcm1 fe_bias
VC0S code0 0 {vdd*(floor(code/1)%2)}
VC1S code1 0 {vdd*(floor(code/2)%2)}
VC2S code2 0 {vdd*(floor(code/4)%2)}
VC3S code3 0 {vdd*(floor(code/8)%2)}
VC4S code4 0 {vdd*(floor(code/16)%2)}

* source: the preamplifier's output impedances at OUTPRE's idle level, RT || CT on one side and the
* REFPRE replica's divider and its 17.3 pF array at mid-code on the other, 0.28 V below VDD, within
* the 0.27 to 0.31 V where the chain idles OUTPRE at tt, slow and fast.
VPRE pre 0 {vdd - 0.28}
XRT pre inp 0 sky130_fd_pr__res_high_po w=1.41 l=27.4
XCT inp vdd sky130_fd_pr__cap_mim_m3_1 w=73.5 l=73.5
XRTR pre inn 0 sky130_fd_pr__res_high_po w=1.41 l=15.2
XCR inn vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=14

* load: R_d and C_c at about mid-code into stage 2's virtual ground, held at VCM
XRDP outp xp 0 sky130_fd_pr__res_high_po w=1.41 l=7.466
XRDN outn xn 0 sky130_fd_pr__res_high_po w=1.41 l=7.466
XCCP xp vg sky130_fd_pr__cap_mim_m3_1 w=58.47 l=58.47
XCCN xn vg sky130_fd_pr__cap_mim_m3_1 w=58.47 l=58.47
VVG vg vcm 0
