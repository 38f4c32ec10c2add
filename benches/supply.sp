* supply: idle supply current of the macro after wake-up
.include cells/fe_top.spice
.param pd_start=1 rst_start=1 t_pd=20n t_rst=800n code=16 cal=0
.include benches/inc/pins.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

* sensor, idle
Isens sens 0 0
Csens sens 0 100p
Rsens sens in 50

* ADC load
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
save i(vdd)
tran 1n 2u
meas tran i_idle avg i(vdd) from=1.6u to=2u
let idd = -i_idle*1000
echo "idd_ma = $&idd"
.endc
.end
