* linearity: output peak against triangle peak current, after a wake-up with the sequencer acting
.include cells/fe_top.spice
.param t_pd=20n
.include benches/inc/seq.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

* sensor: a zero-input record from 2.1 us, after READY, then triangles of 20 ns rise and 450 ns fall,
* 1.2 us apart from 3.3 us: 2.5, 25, 50, 100, 150, 200 and 250 uA
Isens sens 0 pwl(0 0
+ 3.3u 0 3.32u 2.5u 3.77u 0
+ 4.5u 0 4.52u 25u 4.97u 0
+ 5.7u 0 5.72u 50u 6.17u 0
+ 6.9u 0 6.92u 100u 7.37u 0
+ 8.1u 0 8.12u 150u 8.57u 0
+ 9.3u 0 9.32u 200u 9.77u 0
+ 10.5u 0 10.52u 250u 10.97u 0)
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
set filetype=binary
tran 0.1n 11.7u
let code_found = (v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0))/v(vdd)
meas tran code_at_ready find code_found at=1.95u
let code = floor(code_at_ready + 0.5)
echo "code = $&code"
write linearity.raw v(outp) v(outn) v(xdut.xchain.outpre) v(in)
.endc
.end
