* stage1_swing: stage 1's output devices at the peak of a full-scale triangle
.include cells/fe_top.spice
.param pd_start=0 rst_start=0 t_pd=1 t_rst=1 code=16 cal=0 tri_on=0 t_swing=150n i_swing=250u
.include benches/inc/pins.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp
+ bo cgg s1sp s1spg s1sn s1sng s1cmo s1cmg s2sp s2spg s2sn s2sng s2cmo s2cmg fe_chain

* sensor with one full-scale triangle, 20 ns rise and 450 ns fall as in the linearity bench
Isens sens 0 pwl(0 0 {t_swing} 0 {t_swing+20n} {tri_on*i_swing} {t_swing+470n} 0)
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

* every loop closed at its break point
VZRGC cgg bo 0
VZCM1 s1cmg s1cmo 0
VZCM2 s2cmg s2cmo 0
VZP1 s1spg s1sp 0
VZN1 s1sng s1sn 0
VZP2 s2spg s2sp 0
VZN2 s2sng s2sn 0

* Copies of stage 1's output devices, one finger each, with every terminal driven from the chain's
* nodes. The extraction renames the devices but keeps these net names, so the bench reads the
* schematic and the drawn stage alike. The copies draw their current from the sources, not the chain.
Eoutp c_outp 0 xdut.out1p 0 1
Eoutn c_outn 0 xdut.out1n 0 1
Efoldp c_foldp 0 xdut.xs1.foldp 0 1
Efoldn c_foldn 0 xdut.xs1.foldn 0 1
Esinkp c_sinkp 0 xdut.xs1.sinkp 0 1
Esinkn c_sinkn 0 xdut.xs1.sinkn 0 1
Eib c_ib 0 xdut.ib_s1 0 1
Ecmg c_cmg 0 s1cmg 0 1
Evbp c_vbp 0 xdut.xs1.vbp 0 1
Evbn c_vbn 0 xdut.xs1.vbn 0 1
Enbias c_nbias 0 xdut.xs1.nbias 0 1

* top sources, fixed and CMFB-controlled
XTOPP c_foldp c_ib vdd vdd sky130_fd_pr__pfet_01v8 w=47 l=0.5 ad=13.63 as=13.63 pd=94.58 ps=94.58
XTOPN c_foldn c_ib vdd vdd sky130_fd_pr__pfet_01v8 w=47 l=0.5 ad=13.63 as=13.63 pd=94.58 ps=94.58
XTOPCP c_foldp c_cmg vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 ad=81.2 as=81.2 pd=560.58 ps=560.58
XTOPCN c_foldn c_cmg vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 ad=81.2 as=81.2 pd=560.58 ps=560.58
* PMOS cascodes
XPCP c_outp c_vbp c_foldp vdd sky130_fd_pr__pfet_01v8 w=216 l=0.15 ad=62.64 as=62.64 pd=432.58 ps=432.58
XPCN c_outn c_vbp c_foldn vdd sky130_fd_pr__pfet_01v8 w=216 l=0.15 ad=62.64 as=62.64 pd=432.58 ps=432.58
* NMOS cascodes and sinks
XNCP c_outp c_vbn c_sinkp 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNCN c_outn c_vbn c_sinkn 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSINKP c_sinkp c_nbias 0 0 sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58
XSINKN c_sinkn c_nbias 0 0 sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58

* the copies' model figures, stage 2's cascode currents and C_c's switched plates over the pulse
.save v(cmp) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
.save v(xdut.out1p) v(xdut.out1n) v(outp) v(outn) v(s2sp) v(s2sn) v(xdut.outpre)
.save @m.xtopp.msky130_fd_pr__pfet_01v8[vds] @m.xtopp.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xtopn.msky130_fd_pr__pfet_01v8[vds] @m.xtopn.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xtopcp.msky130_fd_pr__pfet_01v8[vds] @m.xtopcp.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xtopcn.msky130_fd_pr__pfet_01v8[vds] @m.xtopcn.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xpcp.msky130_fd_pr__pfet_01v8[vds] @m.xpcp.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xpcn.msky130_fd_pr__pfet_01v8[vds] @m.xpcn.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xncp.msky130_fd_pr__nfet_01v8[vds] @m.xncp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xncn.msky130_fd_pr__nfet_01v8[vds] @m.xncn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xsinkp.msky130_fd_pr__nfet_01v8[vds] @m.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xsinkn.msky130_fd_pr__nfet_01v8[vds] @m.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs2.xmncp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xs2.xmncn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xs2.xmpcp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xs2.xmpcn.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xs2.xminp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xs2.xminn.msky130_fd_pr__nfet_01v8[id]
.save v(xdut.xcr.xccp.xbit0.x) v(xdut.xcr.xccn.xbit0.x)
.save v(xdut.xcr.xccp.xbit1.x) v(xdut.xcr.xccn.xbit1.x)
.save v(xdut.xcr.xccp.xbit2.x) v(xdut.xcr.xccn.xbit2.x)
.save v(xdut.xcr.xccp.xbit3.x) v(xdut.xcr.xccn.xbit3.x)
.save v(xdut.xcr.xccp.xbit4.x) v(xdut.xcr.xccn.xbit4.x)

.control
.include benches/inc/sar.inc
set filetype=binary

alterparam tri_on = 1
reset
tran 0.1n 700n

* stage 1's differential peak and its time
let vd1 = v(xdut.out1p) - v(xdut.out1n)
meas tran outpre_idle find v(xdut.outpre) at=140n
let outpre_below_vdd_v = v(vdd)[0] - outpre_idle
echo "outpre_below_vdd_v = $&outpre_below_vdd_v"
meas tran s1_peak max vd1 from=150n to=650n
let at_peak = vd1 ge (s1_peak - 1e-6)
meas tran t_peak when at_peak=0.5 rise=1
meas tran s1p_at_peak find v(xdut.out1p) at=$&t_peak
meas tran s1n_at_peak find v(xdut.out1n) at=$&t_peak

* VDS - VDSAT of every copy at the peak; the figure is the smallest
let smallest = 1000
foreach device topp topn topcp topcn pcp pcn
  let margin_{$device} = abs(@m.x{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x{$device}.msky130_fd_pr__pfet_01v8[vdsat])
end
foreach device ncp ncn sinkp sinkn
  let margin_{$device} = abs(@m.x{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x{$device}.msky130_fd_pr__nfet_01v8[vdsat])
end
foreach device topp topn topcp topcn pcp pcn ncp ncn sinkp sinkn
  let margin_at_peak = -1
  meas tran margin_at_peak find margin_{$device} at=$&t_peak
  let margin_mv = margin_at_peak*1000
  echo "margin_{$device}_mv = $&margin_mv"
  if margin_mv lt smallest
    let smallest = margin_mv
  end
end
let margin_mv = smallest
let s1_peak_v = s1_peak

* for the record, the smallest margin anywhere in the pulse, which can come on the rising edge
let pulse_smallest = 1000
foreach device topp topn topcp topcn pcp pcn ncp ncn sinkp sinkn
  let this_min = vecmin(margin_{$device})*1000
  if this_min lt pulse_smallest
    let pulse_smallest = this_min
  end
end
echo "margin_pulse_min_mv = $&pulse_smallest"
echo "s1_peak_v = $&s1_peak_v"
echo "margin_mv = $&margin_mv"

* stage 2's cascode currents. The sinks hold the NMOS branch, so the output current comes out of the
* PMOS cascodes, and their smallest current shows how close a full-scale edge comes to slewing.
let branch_np = @m.xdut.xs2.xmncp.msky130_fd_pr__nfet_01v8[id]
let branch_nn = @m.xdut.xs2.xmncn.msky130_fd_pr__nfet_01v8[id]
let branch_pp = abs(@m.xdut.xs2.xmpcp.msky130_fd_pr__pfet_01v8[id])
let branch_pn = abs(@m.xdut.xs2.xmpcn.msky130_fd_pr__pfet_01v8[id])
meas tran branch_idle find branch_pp at=140n
let s2_branch_idle_ua = branch_idle*1e6
let s2_nbranch_min_ua = vecmin(branch_np)*1e6
if vecmin(branch_nn)*1e6 lt s2_nbranch_min_ua
  let s2_nbranch_min_ua = vecmin(branch_nn)*1e6
end
let s2_pbranch_min_ua = vecmin(branch_pp)*1e6
if vecmin(branch_pn)*1e6 lt s2_pbranch_min_ua
  let s2_pbranch_min_ua = vecmin(branch_pn)*1e6
end
echo "s2_branch_idle_ua = $&s2_branch_idle_ua"
echo "s2_nbranch_min_ua = $&s2_nbranch_min_ua"
echo "s2_pbranch_min_ua = $&s2_pbranch_min_ua"
let pair_p = @m.xdut.xs2.xminp.msky130_fd_pr__nfet_01v8[id]
let pair_n = @m.xdut.xs2.xminn.msky130_fd_pr__nfet_01v8[id]
let s2_pair_min_ua = vecmin(pair_p)*1e6
if vecmin(pair_n)*1e6 lt s2_pair_min_ua
  let s2_pair_min_ua = vecmin(pair_n)*1e6
end
echo "s2_pair_min_ua = $&s2_pair_min_ua"

* C_c's bit plates against their switch wells, which sit at stage 2's summing nodes
let plate_min = 10
foreach bit 0 1 2 3 4
  let below = vecmin(v(xdut.xcr.xccp.xbit{$bit}.x) - v(s2sp))
  if below lt plate_min
    let plate_min = below
  end
  let below = vecmin(v(xdut.xcr.xccn.xbit{$bit}.x) - v(s2sn))
  if below lt plate_min
    let plate_min = below
  end
end
let cc_plate_to_well_min_mv = plate_min*1000
echo "cc_plate_to_well_min_mv = $&cc_plate_to_well_min_mv"
write stage1_swing.raw v(xdut.out1p) v(xdut.out1n) v(outp) v(outn) margin_topp margin_topcp margin_pcp margin_ncn margin_sinkn v(xdut.xcr.xccp.xbit4.x) v(xdut.xcr.xccn.xbit4.x) v(s2sp) v(s2sn) branch_np branch_nn branch_pp branch_pn

* C_f2's bit 1 closed, its switch's R_on against the two unit plates it carries
alterparam tri_on = 0
alterparam code = 31
reset
op
let ron = 1/@m.xdut.xs2.xcfp.xbit1.xmn.msky130_fd_pr__nfet_01v8[gds]
let cf2_bit1_ron_kohm = ron/1000
* 1.169 pF is C_f2's cnom in fe_stage2
let cf2_bit1_ron_c_ns = ron*2*0.7*1.169e-12/31*1e9
echo "cf2_bit1_ron_kohm = $&cf2_bit1_ron_kohm"
echo "cf2_bit1_ron_c_ns = $&cf2_bit1_ron_c_ns"

.endc
.end
