* pileup: stage 1 back in its working state after two overlapping full-scale triangles
.include cells/fe_top.spice
.param t_pd=20n
.param t_clean=2.3u t_pair=3.5u t_pair_gap=50n t_probe=5.4u i_full=250u
.include benches/inc/seq.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

* sensor: triangles of 20 ns rise and 450 ns fall, one after READY for the reference peak, then two
* 50 ns apart (about 470 uA at their sum's peak), then one more 1.9 us after the pair
* The sequencer's d_cosim can't run twice in one deck, so the reference comes first in the same run.
Isens sens 0 pwl(0 0
+ {t_clean} 0 {t_clean+20n} {i_full} {t_clean+470n} 0
+ {t_pair} 0 {t_pair+20n} {i_full}
+ {t_pair+t_pair_gap} {i_full*(1 - (t_pair_gap-20n)/450n)}
+ {t_pair+t_pair_gap+20n} {i_full*(2 - t_pair_gap/450n)}
+ {t_pair+470n} {i_full*t_pair_gap/450n}
+ {t_pair+t_pair_gap+470n} 0
+ {t_probe} 0 {t_probe+20n} {i_full} {t_probe+470n} 0)
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
set filetype=binary
save v(outp) v(outn) v(xdut.xchain.vcm1) v(xdut.xchain.vcm) v(xdut.xchain.out1p) v(xdut.xchain.out1n) v(ready) v(in)
tran 0.1n 5.9u 0 0.5n
let vdiff = v(outp) - v(outn)
let cm1 = (v(xdut.xchain.out1p) + v(xdut.xchain.out1n))/2

* a failed measurement keeps its old value, so each one starts from a value that fails the rows
let ready_at = 1
let vcm1_before = 1
let vcm1_after = 0
let cm1_after = 0
let out1p_min = 0
let out1n_min = 0
let base_clean = 1
let top_clean = 0
let base_probe = 1
let top_probe = 0
meas tran ready_at when v(ready)=0.9 rise=1
meas tran base_clean avg vdiff from=2.2u to=2.29u
meas tran top_clean max vdiff from=2.3u to=2.8u
meas tran vcm1_before avg v(xdut.xchain.vcm1) from=3.4u to=3.49u
meas tran vcm1_low min v(xdut.xchain.vcm1) from=3.5u to=5.3u
meas tran vcm_before avg v(xdut.xchain.vcm) from=3.4u to=3.49u
meas tran vcm_low min v(xdut.xchain.vcm) from=3.5u to=5.3u
meas tran out1p_min min v(xdut.xchain.out1p) from=3.5u to=5.3u
meas tran out1n_min min v(xdut.xchain.out1n) from=3.5u to=5.3u
meas tran vcm1_after avg v(xdut.xchain.vcm1) from=5.3u to=5.39u
meas tran cm1_after avg cm1 from=5.3u to=5.39u
meas tran base_probe avg vdiff from=5.3u to=5.39u
meas tran top_probe max vdiff from=5.4u to=5.9u

* VCM1 before the pair is its divider's level under the normal load
let vcm1_error_pct = abs(vcm1_after/vcm1_before - 1)*100
let cm1_error_mv = abs(cm1_after - vcm1_after)*1000
let peak_clean_mv = (top_clean - base_clean)*1000
let peak_probe_mv = (top_probe - base_probe)*1000
let probe_peak_pct = (peak_probe_mv/peak_clean_mv - 1)*100
let vcm1_droop_mv = (vcm1_before - vcm1_low)*1000
let vcm_droop_mv = (vcm_before - vcm_low)*1000
let out1_low_mv = (out1p_min + out1n_min - abs(out1p_min - out1n_min))/2*1000

* a reference triangle before READY would test the wake-up instead, so it fails both rows
if ready_at gt 2.3u
  let vcm1_error_pct = 100
  let cm1_error_mv = 1000
end
let ready_ns = ready_at*1e9
echo "ready_ns = $&ready_ns"
echo "vcm1_before_v = $&vcm1_before"
echo "vcm1_after_v = $&vcm1_after"
echo "cm1_after_v = $&cm1_after"
echo "out1_low_mv = $&out1_low_mv"
echo "vcm1_droop_mv = $&vcm1_droop_mv"
echo "vcm_droop_mv = $&vcm_droop_mv"
echo "peak_clean_mv = $&peak_clean_mv"
echo "peak_probe_mv = $&peak_probe_mv"
echo "probe_peak_pct = $&probe_peak_pct"
echo "vcm1_error_pct = $&vcm1_error_pct"
echo "cm1_error_mv = $&cm1_error_mv"
write pileup.raw v(outp) v(outn) v(xdut.xchain.vcm1) v(xdut.xchain.vcm) v(xdut.xchain.out1p) v(xdut.xchain.out1n) v(in)
.endc
.end
