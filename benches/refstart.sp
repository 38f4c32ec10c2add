* refstart: start-up of the reference after PD release, and after a slow supply ramp
.include cells/fe_inbuf.spice
.param t_pd=100n

* Gear integration is used because the zero-volt ammeter splits the capacitance on ib_s1 in two.
* Under trapezoidal integration the share of capacitor current between the halves is an undamped
* mode that alternates sign every time step, so single samples of i(Vms1) are off by up to 0.8 uA.
.options method=gear

* from power-down at first; at 30 us the supply is cut, then ramped up over 10 us with PD low
Vdd vdd 0 pwl(0 {vdd} 30u {vdd} 30.01u 0 31u 0 41u {vdd})
VPDS pd_s 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+1n} 0)
RPD pd_s pd 100

XIN vdd 0 pd 0 0 0 0 0 0 0 0 0 pdi pdbi rste rsteb calrst calgo calgob strobe strobeb
+ c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b fe_inbuf
XBIAS vdd 0 pdi pdbi ib_pre ib_s1 ib_s2 vcm vcm1 fe_bias

* receivers: PMOS bias diodes as in the three blocks, each behind an ammeter
XLPRE ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vms1 ls1 ib_s1 0
XLS1 ls1 ls1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLS2 ib_s2 ib_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
tran 2n 60u
let iref = i(vms1)
meas tran i_first avg iref from=25u to=30u
meas tran i_ramped avg iref from=55u to=60u
let band = abs(iref/i_first - 1) - 0.02
meas tran t_enter when band=0 cross=LAST from=100n to=30u
let t_start_ns = (t_enter - 100n)*1e9
let ramp_ok = (abs(i_ramped/i_first - 1) lt 0.02) * (i_first gt 1u)
let iref_ua = i_first*1e6
echo "iref_ua = $&iref_ua"
echo "t_start_ns = $&t_start_ns"
echo "ramp_ok = $&ramp_ok"
.endc
.end
