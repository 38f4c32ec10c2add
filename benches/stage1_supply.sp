* stage1_supply: stage 1's own supply current, on the block alone, for the density check of its pins
.param code=16
.include cells/fe_inbuf.spice
.include cells/fe_bias.spice

.include benches/inc/stage1_around.inc

* stage 1 fed through its own supply sources
VS1DD vdd_s1 0 {vdd}
VS1SS vss_s1 0 0
Xdut vdd_s1 vss_s1 inp inn outp outn ib_s1 vcm1 rste rsteb c0b c1b c2b c3b c4b
+ sp sn sp sn cmo cmo fe_stage1

.control
op
let vdd_ma = -i(vs1dd)*1000
let vss_ma = i(vs1ss)*1000
let vcm_out = (v(outp) + v(outn))/2
echo "outputs at $&vcm_out V, VCM1 $&v(vcm1) V"
echo "vdd_ma = $&vdd_ma"
echo "vss_ma = $&vss_ma"
.endc
.end
