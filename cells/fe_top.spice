* fe_top: the front end macro, and fe_chain with its loop-break points brought out

.subckt fe_chain VDD VSS IN OUTP OUTN PD RST CAL_RST CAL_GO CAL_STROBE CODE0 CODE1 CODE2 CODE3 CODE4 CMP
+ BO CGG S1SP S1SPG S1SN S1SNG S1CMO S1CMG S2SP S2SPG S2SN S2SNG S2CMO S2CMG

XIN VDD VSS PD RST CAL_RST CAL_GO CAL_STROBE CODE0 CODE1 CODE2 CODE3 CODE4
+ PDI PDBI RSTE RSTEB CALRST CALGO CALGOB STROBE STROBEB C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B fe_inbuf

XBIAS VDD VSS PDI PDBI IB_PRE IB_S1 IB_S2 VCM VCM1 fe_bias

XPRE VDD VSS IN OUTPRE REFPRE IB_PRE PDI PDBI RSTE C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B BO CGG fe_preamp

XS1 VDD VSS OUTPRE REFPRE OUT1P OUT1N IB_S1 VCM1 RSTE RSTEB C0B C1B C2B C3B C4B
+ S1SP S1SN S1SPG S1SNG S1CMO S1CMG fe_stage1

XCR VDD VSS OUT1P OUT1N S2SP S2SN VCM1 RSTE RSTEB C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B fe_cr

XS2 VDD VSS S2SP S2SN OUTP OUTN IB_S2 VCM RSTE RSTEB C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B
+ S2SPG S2SNG S2CMO S2CMG fe_stage2

XTUNE VDD VSS PDBI CALRST CALGO STROBE C0 C1 C2 C3 C4 C0B C1B C2B C3B C4B CMP fe_tune

* estimated wire loads of the nets between blocks, until the macro is drawn
Cw_outpre OUTPRE VSS 30f
Cw_refpre REFPRE VSS 30f
Cw_out1p OUT1P VSS 20f
Cw_out1n OUT1N VSS 20f
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
Cw_vcm VCM VSS 30f
Cw_vcm1 VCM1 VSS 30f
Cw_ibpre IB_PRE VSS 20f
Cw_ibs1 IB_S1 VSS 20f
Cw_ibs2 IB_S2 VSS 20f
.ends fe_chain

.subckt fe_top VDD VSS IN OUTP OUTN PD RST CAL_RST CAL_GO CAL_STROBE CODE0 CODE1 CODE2 CODE3 CODE4 CMP
XCHAIN VDD VSS IN OUTP OUTN PD RST CAL_RST CAL_GO CAL_STROBE CODE0 CODE1 CODE2 CODE3 CODE4 CMP
+ G G S1SP S1SP S1SN S1SN S1CM S1CM S2SP S2SP S2SN S2SN S2CM S2CM fe_chain
.ends fe_top
