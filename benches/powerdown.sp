* powerdown: supply current with PD high and RST asserted, as the sequencer holds them
.include cells/fe_top.spice
.param pd_start=1 rst_start=1 t_pd=1 t_rst=1 code=16 cal=0
.include benches/inc/pins.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

Isens sens 0 0
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

* long enough for the decoupled bias nodes to drift to their leakage levels
.control
save i(vdd)
tran 10n 20u
meas tran i_off avg i(vdd) from=15u to=20u
let ipd = -i_off*1e6
echo "ipd_ua = $&ipd"
.endc
.end
