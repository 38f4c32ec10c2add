* supply_step: output on a 100 mV VDD step up and back down, chain settled at the code it finds
.include cells/fe_top.spice
.param pd_start=0 rst_start=0 t_pd=1 t_rst=1 code=16 cal=0 step_on=0
.param t_up=300n t_down=1.3u
.include benches/inc/pins.inc

Vdd vdd 0 pwl(0 {vdd} {t_up} {vdd} {t_up+20n} {vdd+step_on*0.1} {t_down} {vdd+step_on*0.1}
+ {t_down+20n} {vdd})
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

Isens sens 0 0
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
.include benches/inc/sar.inc
set filetype=binary

alterparam step_on = 1
reset
save v(vdd) v(outp) v(outn) v(xdut.xchain.outpre) v(xdut.xchain.refpre) v(in) v(xdut.xchain.xpre.bb) v(xdut.g) v(xdut.xchain.xpre.pg) v(xdut.xchain.ib_pre) v(xdut.xchain.xpre.nb) v(xdut.xchain.xpre.ng)
tran 0.1n 2.3u
let vdiff = v(outp) - v(outn)

* a failed measurement keeps its old value, so each one starts from a value that fails the row
let base_up = 1
let base_down = 1
let up_max = 0
let up_min = 0
let down_max = 0
let down_min = 0
meas tran base_up avg vdiff from=100n to=290n
meas tran base_down avg vdiff from=1.1u to=1.29u
meas tran up_max max vdiff from=300n to=1.3u
meas tran up_min min vdiff from=300n to=1.3u
meas tran down_max max vdiff from=1.3u to=2.3u
meas tran down_min min vdiff from=1.3u to=2.3u
let step_up_mv = (up_max - up_min + abs(up_max + up_min - 2*base_up))/2*1000
let step_down_mv = (down_max - down_min + abs(down_max + down_min - 2*base_down))/2*1000
let step_peak_mv = (step_up_mv + step_down_mv + abs(step_up_mv - step_down_mv))/2
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"
echo "step_peak_mv = $&step_peak_mv"
write supply_step.raw v(vdd) v(outp) v(outn) v(xdut.xchain.outpre) v(xdut.xchain.refpre) v(in)
+ v(xdut.xchain.xpre.bb) v(xdut.g) v(xdut.xchain.xpre.pg) v(xdut.xchain.ib_pre) v(xdut.xchain.xpre.nb) v(xdut.xchain.xpre.ng)
.endc
.end
