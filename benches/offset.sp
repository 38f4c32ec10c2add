* offset: untrimmed differential output offset after wake-up, one mismatch sample a run
.include cells/fe_top.spice
.param pd_start=1 rst_start=1 t_pd=20n t_rst=800n code=16 cal=0
.include benches/inc/pins.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

Isens sens 0 0
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
save v(outp) v(outn)
tran 1n 2u
let vdiff = v(outp) - v(outn)
meas tran v_off avg vdiff from=1.8u to=2u
let offset_mv = v_off*1000
let within = abs(v_off) lt 0.030
echo "offset_mv = $&offset_mv"
echo "within_30mv = $&within"
.endc
.end
