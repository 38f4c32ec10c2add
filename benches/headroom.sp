* headroom: saturation margins of the preamplifier's stack at a steady 250 uA
.include cells/fe_top.spice
.param pd_start=0 rst_start=0 t_pd=1 t_rst=1 code=16 cal=0 idet=250u
.include benches/inc/pins.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp
+ bo cgg s1sp s1spg s1sn s1sng s1cmo s1cmg s2sp s2spg s2sn s2sng s2cmo s2cmg fe_chain

* sensor with a steady detector current, the loops bench's harshest point
Isens sens 0 dc {idet}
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
* PMOS source at OUTPRE, one finger of 8.4/0.5
VSD vdd sd 0
XRS sd lg vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.5 ad=2.44 as=2.44 pd=17.38 ps=17.38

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
.endc
.end
