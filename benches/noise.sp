* noise: equivalent noise current at the code the chip finds, from .noise and the small-signal gain
.include cells/fe_top.spice
.param pd_start=0 rst_start=0 t_pd=1 t_rst=1 code=16 cal=0 tri_scale=0
.include benches/inc/stimulus.inc
.include benches/inc/pins.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

* sensor: noise input, and a triangle of 20 ns rise and 450 ns fall for the gain
Isens sens 0 dc 0 ac 1 pwl(0 0 {t_noise_triangle} 0 {t_noise_triangle+20n} {tri_scale*i_noise_triangle}
+ {t_noise_triangle+470n} 0)
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
.include benches/inc/sar.inc
set filetype=binary

noise v(outp,outn) isens dec 25 1k 1g 1
setplot noise1
write noise_spectrum.raw frequency onoise_spectrum
setplot noise2
print all > noise_totals.txt

* the gain, from a triangle whose peak halves with its current
alterparam tri_scale = 1
reset
save v(outp) v(outn)
tran 0.2n 1.2u
write noise_triangle.raw v(outp) v(outn)
destroy $curplot
alterparam tri_scale = 0.5
reset
save v(outp) v(outn)
tran 0.2n 1.2u
write noise_triangle_half.raw v(outp) v(outn)
.endc
.end
