* reset: with RST asserted, each pair of nodes that reset shorts must sit together under signal
.include cells/fe_top.spice
.param pd_start=1 rst_start=1 t_pd=20n t_rst=10u code=16 cal=0
.include benches/inc/pins.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp
+ bo cgg s1sp s1spg s1sn s1sng s1cmo s1cmg s2sp s2spg s2sn s2sng s2cmo s2cmg fe_chain
VBRGC cgg bo 0
VBCM1 s1cmg s1cmo 0
VBCM2 s2cmg s2cmo 0
VBP1 s1spg s1sp 0
VBN1 s1sng s1sn 0
VBP2 s2spg s2sp 0
VBN2 s2sng s2sn 0

* a steady 100 uA detector current drives stage 1 apart, and 5 uA pushed through stage 2's summing
* nodes drives stage 2 apart, which the C-R would otherwise block; an open reset switch lets either pair
* separate by 0.1 V or more
Isens sens 0 dc 100u
Csens sens 0 100p
Rsens sens in 50
Ipush2 s2sn s2sp dc 5u
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
save v(xdut.out1p) v(xdut.out1n) v(s1sp) v(s1sn) v(xdut.xcr.xp) v(xdut.xcr.xn) v(s2sp) v(s2sn) v(outp) v(outn) v(xdut.outpre) v(xdut.refpre)
tran 2n 1.5u
let out1_diff = v(xdut.out1p) - v(xdut.out1n)
let sum1_diff = v(s1sp) - v(s1sn)
let cpl_diff = v(xdut.xcr.xp) - v(xdut.xcr.xn)
let sum2_diff = v(s2sp) - v(s2sn)
let out2_diff = v(outp) - v(outn)
let drive_diff = v(xdut.outpre) - v(xdut.refpre)
meas tran out1 avg out1_diff from=1.3u to=1.5u
meas tran sum1 avg sum1_diff from=1.3u to=1.5u
meas tran cpl avg cpl_diff from=1.3u to=1.5u
meas tran sum2 avg sum2_diff from=1.3u to=1.5u
meas tran out2 avg out2_diff from=1.3u to=1.5u
meas tran drive1 avg drive_diff from=1.3u to=1.5u
let stage1_out_mv = abs(out1)*1000
let stage1_sum_mv = abs(sum1)*1000
let coupling_mv = abs(cpl)*1000
let stage2_sum_mv = abs(sum2)*1000
let stage2_out_mv = abs(out2)*1000
let preamp_drive_mv = drive1*1000
let spread = vecmax(stage1_out_mv)
foreach pair stage1_sum_mv coupling_mv stage2_sum_mv stage2_out_mv
  if $pair gt spread
    let spread = $pair
  end
end
let reset_spread_mv = spread
echo "preamp_drive_mv = $&preamp_drive_mv"
echo "stage1_out_mv = $&stage1_out_mv"
echo "stage1_sum_mv = $&stage1_sum_mv"
echo "coupling_mv = $&coupling_mv"
echo "stage2_sum_mv = $&stage2_sum_mv"
echo "stage2_out_mv = $&stage2_out_mv"
echo "reset_spread_mv = $&reset_spread_mv"
.endc
.end
