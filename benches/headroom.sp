* headroom: saturation margins of the preamplifier's stack at a steady 250 uA and on a 250 uA triangle
.include cells/fe_top.spice
.param pd_start=0 rst_start=0 t_pd=1 t_rst=1 code=16 cal=0 idet=250u tri_on=0
.include benches/inc/pins.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp
+ bo cgg s1sp s1spg s1sn s1sng s1cmo s1cmg s2sp s2spg s2sn s2sng s2cmo s2cmg fe_chain

* sensor with a steady detector current, the loops bench's harshest point
Isens sens 0 dc {idet}
* and a triangle of 20 ns rise and 450 ns fall, off in the steady points
Itri sens 0 pwl(0 0 100n 0 120n {tri_on*250u} 570n 0)
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

* every loop closed at its break point
VZRGC cgg bo 0
VZCM1 s1cmg s1cmo 0
VZCM2 s2cmg s2cmo 0
VZP1 s1spg s1sp 0
VZN1 s1sng s1sn 0
VZP2 s2spg s2sp 0
VZN2 s2sng s2sn 0

* One finger of each device, at its gate and source voltages in the chain, with its drain swept.
* A device counts as saturated while its current stays within 2% of the tangent to its output curve
* at its own operating point, so the margin is its VDS less the VDS at that 2% point. The copies are
* driven through controlled sources and do not load the chain.
* booster load, one finger of 8/0.5
ELG lg 0 xdut.xpre.pg 0 1
VLD vdd ld 0
XRL ld lg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* common-gate device, one finger of 10/0.5 with its body at its source
ECG cg 0 cgg 0 1
ECS cs 0 in 0 1
VCD cd cs 0
XRC cd cg cs cs sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS source at OUTPRE, one finger of 27.7/1
VSD vdd sd 0
XRS sd lg vdd vdd sky130_fd_pr__pfet_01v8 w=27.7 l=1 ad=8.03 as=8.03 pd=55.98 ps=55.98

.control
op
let vds_booster = v(vdd) - v(bo)
let vds_cg = v(xdut.outpre) - v(in)
let vds_source = v(vdd) - v(xdut.outpre)
echo "in_v = $&v(in)"
echo "outpre_v = $&v(xdut.outpre)"
echo "bo_v = $&v(bo)"

foreach device booster cg source
  strcmp differs $device booster
  if $differs = 0
    set src = vld
    set drain = "v(vdd) - v(ld)"
  end
  strcmp differs $device cg
  if $differs = 0
    set src = vcd
    set drain = "v(cd) - v(cs)"
  end
  strcmp differs $device source
  if $differs = 0
    set src = vsd
    set drain = "v(vdd) - v(sd)"
  end
  let vop = op1.vds_$device
  let vstep = vop/200
  dc $src 0 $&vop $&vstep
  let vop = op1.vds_$device
  let vd = $drain
  let id = abs(i($src))
  let top = length(id) - 1
  let slope = (id[top] - id[top - 4])/(vd[top] - vd[top - 4])
  let tangent = id[top] - slope*(vd[top] - vd)
  let deficit = 1 - id/tangent
  meas dc vsat when deficit=0.02 fall=last
  let margin_mv = (vop - vsat)*1000
  echo "{$device}_margin_mv = $&margin_mv"
  destroy $curplot
end

* Signal path judged on the model's VDS - VDSAT over the triangle, because a tangent at the device's
* own point cannot see triode. The PMOS source is also judged at zero input, before the triangle.
alterparam idet = 0
alterparam tri_on = 1
reset
save v(xdut.outpre) v(in) v(bo) @m.xdut.xpre.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpre.xmb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xpre.xmbl.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpre.xmbl.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xpre.xmcg.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpre.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xpre.xmns.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpre.xmns.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xpre.xmps.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpre.xmps.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xpre.xmbl.msky130_fd_pr__pfet_01v8[id]
tran 0.1n 600n
let window = time ge 100n
let idle = time lt 95n
let margin_booster = abs(@m.xdut.xpre.xmb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpre.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let margin_load = abs(@m.xdut.xpre.xmbl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpre.xmbl.msky130_fd_pr__pfet_01v8[vdsat])
let margin_cg = abs(@m.xdut.xpre.xmcg.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpre.xmcg.msky130_fd_pr__nfet_01v8[vdsat])
let margin_sink = abs(@m.xdut.xpre.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpre.xmns.msky130_fd_pr__nfet_01v8[vdsat])
let margin_source = abs(@m.xdut.xpre.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpre.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let signal_path_margin_mv = 10000
foreach device booster load cg sink source
  let least = vecmin(margin_$device + 10*(1 - window))*1000
  echo "{$device}_peak_margin_mv = $&least"
  let signal_path_margin_mv = (signal_path_margin_mv + least - abs(signal_path_margin_mv - least))/2
end
let source_idle_margin_mv = vecmin(margin_source + 10*(1 - idle))*1000
echo "source_idle_margin_mv = $&source_idle_margin_mv"
let signal_path_margin_mv = (signal_path_margin_mv + source_idle_margin_mv - abs(signal_path_margin_mv - source_idle_margin_mv))/2
echo "signal_path_margin_mv = $&signal_path_margin_mv"
meas tran outpre_idle_v find v(xdut.outpre) at=90n
meas tran outpre_low_v min v(xdut.outpre) from=100n to=600n
meas tran in_idle_v find v(in) at=90n
meas tran booster_idle find @m.xdut.xpre.xmbl.msky130_fd_pr__pfet_01v8[id] at=90n
let booster_idle_ma = abs(booster_idle)*1000
echo "booster_idle_ma = $&booster_idle_ma"
let outpre_swing_v = outpre_idle_v - outpre_low_v
echo "outpre_idle_v = $&outpre_idle_v"
echo "outpre_swing_v = $&outpre_swing_v"
set filetype=binary
write headroom_triangle.raw v(xdut.outpre) v(in) v(bo) margin_booster margin_load margin_cg margin_sink margin_source
destroy $curplot

* largest steady input current that keeps every signal-path device 50 mV out of triode
alterparam tri_on = 0
reset
save v(xdut.outpre) v(in) v(bo) @m.xdut.xpre.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpre.xmb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xpre.xmbl.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpre.xmbl.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xpre.xmcg.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpre.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xpre.xmns.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpre.xmns.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xpre.xmps.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpre.xmps.msky130_fd_pr__pfet_01v8[vdsat]
dc isens 0 250u 2.5u
let steady_booster = abs(@m.xdut.xpre.xmb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpre.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let steady_load = abs(@m.xdut.xpre.xmbl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpre.xmbl.msky130_fd_pr__pfet_01v8[vdsat])
let steady_cg = abs(@m.xdut.xpre.xmcg.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpre.xmcg.msky130_fd_pr__nfet_01v8[vdsat])
let steady_sink = abs(@m.xdut.xpre.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpre.xmns.msky130_fd_pr__nfet_01v8[vdsat])
let steady_source = abs(@m.xdut.xpre.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpre.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let margin_least = steady_booster
foreach device load cg sink source
  let margin_least = (margin_least + steady_$device - abs(margin_least - steady_$device))/2
end
write headroom_steady.raw v(xdut.outpre) v(in) v(bo) steady_booster steady_load steady_cg steady_sink steady_source margin_least
* a signal path that holds 250 uA is reported at 250
let steady_limit = 250u
meas dc steady_limit when margin_least=0.05 fall=1
let steady_limit_ua = steady_limit*1e6
echo "steady_limit_ua = $&steady_limit_ua"
.endc
.end
