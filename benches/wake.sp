* wake: power-down release to a settled output baseline, with the sequencer acting
.include cells/fe_top.spice
.param t_pd=20n
.include benches/inc/seq.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

Isens sens 0 0
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
save v(outp) v(outn) v(rst) v(ready) v(xdut.xchain.outpre) v(xdut.xchain.refpre) v(vdd)
tran 0.1n 3.5u 0 0.5n
let vdiff = v(outp) - v(outn)
meas tran v_final avg vdiff from=3.3u to=3.5u
meas tran rst_off when v(rst)=0.9 fall=1
meas tran ready_at when v(ready)=0.9 rise=1
meas tran v_ready find vdiff at=ready_at
* the baseline counts from RST release, because reset holds OUTP and OUTN together until then
let outside = (abs(vdiff - v_final) gt 2m) * (time gt rst_off)
let t_settled = vecmax(outside*time)
if t_settled lt rst_off
  let t_settled = rst_off
end
let t_wake_ns = (t_settled - 20n)*1e9
let baseline_at_ready_mv = abs(v_ready - v_final)*1000
let ready_ns = (ready_at - 20n)*1e9
echo "ready_ns = $&ready_ns"

* OUTPRE and REFPRE at READY: a preamplifier still settling shows here before it shows at the output,
* and a dead one, whose baseline is also flat, fails the idle level
meas tran outpre_ready find v(xdut.xchain.outpre) at=ready_at
meas tran refpre_ready find v(xdut.xchain.refpre) at=ready_at
meas tran outpre_end avg v(xdut.xchain.outpre) from=3.3u to=3.5u
meas tran refpre_end avg v(xdut.xchain.refpre) from=3.3u to=3.5u
meas tran vdd_ready find v(vdd) at=ready_at
let outpre_below_vdd_v = vdd_ready - outpre_ready
let outpre_at_ready_mv = abs(outpre_ready - outpre_end)*1000
let refpre_at_ready_mv = abs(refpre_ready - refpre_end)*1000
echo "outpre_below_vdd_v = $&outpre_below_vdd_v"
echo "outpre_at_ready_mv = $&outpre_at_ready_mv"
echo "refpre_at_ready_mv = $&refpre_at_ready_mv"
echo "t_wake_ns = $&t_wake_ns"
echo "baseline_at_ready_mv = $&baseline_at_ready_mv"
.endc
.end
