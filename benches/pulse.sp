* pulse: peaking time for a 2 ns charge, after a wake-up with the sequencer acting
.include cells/fe_top.spice
.param t_pd=20n
.include benches/inc/stimulus.inc
.include benches/inc/seq.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

* sensor: 2 pC in 2 ns (1 mA, 1 ns edges), middle at t_charge, again at t_repeat
Isens sens 0 pwl(0 0 {t_charge-1.5n} 0 {t_charge-0.5n} 1m {t_charge+0.5n} 1m {t_charge+1.5n} 0
+ {t_repeat-1.5n} 0 {t_repeat-0.5n} 1m {t_repeat+0.5n} 1m {t_repeat+1.5n} 0)
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
set filetype=binary
save v(outp) v(outn) v(ready) v(in) v(xdut.xchain.outpre) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 0.1n 3.3u 0 0.5n
meas tran ready_at when v(ready)=0.9 rise=1
let code_found = (v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0))/v(vdd)
meas tran code_at_ready find code_found at=1.95u
let code = floor(code_at_ready + 0.5)
echo "code = $&code"
write pulse.raw v(outp) v(outn) v(ready) v(in) v(xdut.xchain.outpre)
.endc
.end
