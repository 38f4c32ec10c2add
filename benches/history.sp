* history: the second of two full-scale triangles against the first, each from its own baseline
.include cells/fe_top.spice
.param pd_start=0 rst_start=0 t_pd=1 t_rst=1 code=16 cal=0 tri_on=0
.param t_first=200n t_second=1.4u i_full=250u
.include benches/inc/pins.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

* sensor: triangles of 20 ns rise and 450 ns fall, the first after the quiet spell of the operating
* point, the second 1.2 us later, where the chain's own tail has settled
Isens sens 0 pwl(0 0
+ {t_first} 0 {t_first+20n} {tri_on*i_full} {t_first+470n} 0
+ {t_second} 0 {t_second+20n} {tri_on*i_full} {t_second+470n} 0)
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
.include benches/inc/sar.inc
set filetype=binary

* R_on C of CT's switches that the code turns on, from the model's gds at the operating point
op
let unit_c = 0.7*10.33p/31
let ron_c_ns = 0
let gds0 = @m.xdut.xchain.xpre.xct.xbit0.xmp.msky130_fd_pr__pfet_01v8[gds]
let gds1 = @m.xdut.xchain.xpre.xct.xbit1.xmp.msky130_fd_pr__pfet_01v8[gds]
let gds2 = @m.xdut.xchain.xpre.xct.xbit2.xmp.msky130_fd_pr__pfet_01v8[gds]
let gds3 = @m.xdut.xchain.xpre.xct.xbit3.xmp.msky130_fd_pr__pfet_01v8[gds]
let gds4 = @m.xdut.xchain.xpre.xct.xbit4.xmp.msky130_fd_pr__pfet_01v8[gds]
foreach bit 0 1 2 3 4
  let count = 2^$bit
  if v(code$bit) gt v(vdd)/2
    let bit_ns = count*unit_c/gds$bit*1e9
    let ron_c_ns = (ron_c_ns + bit_ns + abs(ron_c_ns - bit_ns))/2
  end
end
echo "ct_ron_c_ns = $&ron_c_ns"
destroy $curplot

alterparam tri_on = 1
reset
save v(outp) v(outn) v(xdut.xchain.outpre) v(xdut.xchain.refpre) v(in)
tran 0.1n 1.6u
let vdiff = v(outp) - v(outn)

* a failed measurement keeps its old value, so each one starts from a value that fails the row
let base_first = 1
let base_second = -1
let top_first = 0
let top_second = 1
meas tran base_first avg vdiff from=50n to=190n
meas tran base_second avg vdiff from=1.25u to=1.39u
meas tran top_first max vdiff from=200n to=500n
meas tran top_second max vdiff from=1.4u to=1.6u
let peak_first_mv = (top_first - base_first)*1000
let peak_second_mv = (top_second - base_second)*1000
let tail_mv = (base_second - base_first)*1000
let history_pct = (peak_second_mv/peak_first_mv - 1)*100
let history_error_pct = abs(history_pct)
echo "peak_first_mv = $&peak_first_mv"
echo "peak_second_mv = $&peak_second_mv"
echo "tail_mv = $&tail_mv"
echo "history_pct = $&history_pct"
echo "history_error_pct = $&history_error_pct"
write history.raw v(outp) v(outn) v(xdut.xchain.outpre) v(xdut.xchain.refpre) v(in)
.endc
.end
