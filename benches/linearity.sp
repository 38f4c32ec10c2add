* linearity: output peak against triangle peak current, after a wake-up with the sequencer acting
.include cells/fe_top.spice
.param t_pd=20n
.include benches/inc/stimulus.inc
.include benches/inc/seq.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

* sensor: a zero-input record from t_zero, after READY, then triangles of 20 ns rise and 450 ns fall,
* t_spacing apart from t_triangle
Isens sens 0 pwl(0 0
+ {t_triangle} 0 {t_triangle+20n} {i_tri1} {t_triangle+470n} 0
+ {t_triangle+1*t_spacing} 0 {t_triangle+1*t_spacing+20n} {i_tri2} {t_triangle+1*t_spacing+470n} 0
+ {t_triangle+2*t_spacing} 0 {t_triangle+2*t_spacing+20n} {i_tri3} {t_triangle+2*t_spacing+470n} 0
+ {t_triangle+3*t_spacing} 0 {t_triangle+3*t_spacing+20n} {i_tri4} {t_triangle+3*t_spacing+470n} 0
+ {t_triangle+4*t_spacing} 0 {t_triangle+4*t_spacing+20n} {i_tri5} {t_triangle+4*t_spacing+470n} 0
+ {t_triangle+5*t_spacing} 0 {t_triangle+5*t_spacing+20n} {i_tri6} {t_triangle+5*t_spacing+470n} 0
+ {t_triangle+6*t_spacing} 0 {t_triangle+6*t_spacing+20n} {i_tri7} {t_triangle+6*t_spacing+470n} 0)
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
set filetype=binary
save v(outp) v(outn) v(xdut.xchain.outpre) v(in) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 0.1n 11.7u 0 0.5n
let code_found = (v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0))/v(vdd)
meas tran code_at_ready find code_found at=1.95u
let code = floor(code_at_ready + 0.5)
echo "code = $&code"
write linearity.raw v(outp) v(outn) v(xdut.xchain.outpre) v(in)
.endc
.end
