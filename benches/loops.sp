* loops: phase margin of the five feedback loops by double injection at their break points
.include cells/fe_top.spice
.param pd_start=0 rst_start=0 t_pd=1 t_rst=1 code=16 cal=0 idet=0 idm2=0 tri_on=0 iadd=0
.param vin_rgc=0 iin_rgc=0 vin_cm1=0 iin_cm1=0 vin_cm2=0 iin_cm2=0
.param vin_dm1=0 iin_dm1=0 vin_dm2=0 iin_dm2=0
.include benches/inc/pins.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp
+ bo cgg s1sp s1spg s1sn s1sng s1cmo s1cmg s2sp s2spg s2sn s2sng s2cmo s2cmg fe_chain

* sensor with a steady detector current, as at a point of a pulse
Isens sens 0 dc {idet}
Csens sens 0 100p
Rsens sens in 50
* RGC at the full-scale peak: a 250 uA triangle finds OUTPRE's lowest level, and current added into
* OUTPRE holds it there with a steady 250 uA at IN, so the common-gate device carries its quiescent
* current plus 250 uA without OUTPRE collapsing as it does under a steady 250 uA alone
Itri sens 0 pwl(0 0 50n 0 70n {tri_on*250u} 520n 0)
Iadd 0 xdut.outpre dc {iadd}
* stage 2 at signal: the C-R blocks a steady detector current, so a differential current goes
* straight into stage 2's summing nodes and out through R_f2. An ideal source leaves the loops
* unloaded, and the control block scales it so that each output sits 0.3 V from its idle level.
IDM2P 0 s2sp dc {idm2}
IDM2N s2sn 0 dc {idm2}

Cadcp outp 0 2p
Cadcn outn 0 2p

* break points: series voltage and shunt current injection at the gate side of each loop
VZRGC cgg bo dc 0 ac {vin_rgc}
IZRGC 0 cgg dc 0 ac {iin_rgc}
VZCM1 s1cmg s1cmo dc 0 ac {vin_cm1}
IZCM1 0 s1cmg dc 0 ac {iin_cm1}
VZCM2 s2cmg s2cmo dc 0 ac {vin_cm2}
IZCM2 0 s2cmg dc 0 ac {iin_cm2}
* stage 1's differential loop is closed inside the block through its SP-SPG and SN-SNG links (kit's
* metal resistor): a current across a link is a series voltage of I R_link, and the current into the
* drive side is the link's own, measured against a copy of the link carrying 1 A DC
IVP1 s1sp s1spg dc 0 ac {vin_dm1/2}
IVN1 s1sn s1sng dc 0 ac {vin_dm1/2} 180
IZP1 0 s1spg dc 0 ac {iin_dm1/2}
IZN1 0 s1sng dc 0 ac {iin_dm1/2} 180
IRLREF 0 rlref dc 1
RLREF rlref 0 sky130_fd_pr__res_generic_m1 w=1 l=2
IRLV 0 rlv dc 0 ac {vin_dm1/2}
RLV rlv 0 sky130_fd_pr__res_generic_m1 w=1 l=2
ENP s1np s1spg rlv 0 -1
ENN s1nn s1sng rlv 0 1
BLP 0 s1lp i=(v(s1spg) - v(s1sp))/v(rlref)
VZP1 s1lp 0 0
BLN 0 s1ln i=(v(s1sng) - v(s1sn))/v(rlref)
VZN1 s1ln 0 0
VZP2 s2spg s2sp dc 0 ac {vin_dm2/2}
VZN2 s2sng s2sn dc 0 ac {vin_dm2/2} 180
IZP2 0 s2spg dc 0 ac {iin_dm2/2}
IZN2 0 s2sng dc 0 ac {iin_dm2/2} 180
VZNONE none 0 0

.control
.include benches/inc/sar.inc
let calibrated = const.found_code

* stage 2's injection for 0.6 V differential, from one operating point (R_f2 carries no other DC)
setplot const
let idm2_full = 0
let idm2_neg = 0
alterparam idm2 = 10u
reset
op
let const.idm2_full = 10u*0.6/(v(outp) - v(outn))
let const.idm2_neg = -const.idm2_full
destroy $curplot
set stage2 = ( 0 $&const.idm2_full $&const.idm2_neg )
echo "stage 2 injection: $stage2 A"

* RGC operating point at the triangle's peak, at the calibrated code
setplot const
let outpre_peak_v = 0
let iadd_peak = 0
alterparam code = $&const.found_code
alterparam tri_on = 1
reset
tran 0.1n 250n
meas tran outpre_low min v(xdut.outpre) from=50n to=250n
let const.outpre_peak_v = outpre_low
destroy $curplot
alterparam tri_on = 0
alterparam idet = 250u
reset
dc iadd 0 400u 5u
let above_peak = v(xdut.outpre) - const.outpre_peak_v
meas dc iadd_found when above_peak=0 rise=1
let const.iadd_peak = iadd_found
destroy $curplot
alterparam idet = 0
echo "rgc peak point: OUTPRE $&const.outpre_peak_v V with $&const.iadd_peak A added"

foreach codev 0 31 $&calibrated
  foreach loop rgc cm1 cm2 dm1 dm2
    set currents = ( 0 125u 250u )
    strcmp differs $loop rgc
    if $differs = 0
      set currents = ( 0 125u peak )
    end
    set drive = idet
    set drvn = none
    set gaten = none
    set srcn = vznone
    strcmp differs $loop rgc
    if $differs = 0
      set figname = pm_rgc_deg
      set drvp = bo
      set gatep = cgg
      set srcp = vzrgc
    end
    strcmp differs $loop cm1
    if $differs = 0
      set figname = pm_cm1_deg
      set drvp = s1cmo
      set gatep = s1cmg
      set srcp = vzcm1
    end
    strcmp differs $loop cm2
    if $differs = 0
      set figname = pm_cm2_deg
      set currents = ( $stage2 )
      set drive = idm2
      set drvp = s2cmo
      set gatep = s2cmg
      set srcp = vzcm2
    end
    strcmp differs $loop dm1
    if $differs = 0
      set figname = pm_dm1_deg
      set drvp = s1np
      set drvn = s1nn
      set gatep = s1spg
      set gaten = s1sng
      set srcp = vzp1
      set srcn = vzn1
    end
    strcmp differs $loop dm2
    if $differs = 0
      set figname = pm_dm2_deg
      set currents = ( $stage2 )
      set drive = idm2
      set drvp = s2sp
      set drvn = s2sn
      set gatep = s2spg
      set gaten = s2sng
      set srcp = vzp2
      set srcn = vzn2
    end
    foreach idv $currents
      alterparam code = $codev
      alterparam idet = 0
      alterparam idm2 = 0
      alterparam iadd = 0
      strcmp atpeak $idv peak
      if $atpeak = 0
        alterparam idet = 250u
        alterparam iadd = $&const.iadd_peak
      else
        alterparam $drive = $idv
      end

      * voltage injection
      alterparam vin_$loop = 1
      reset
      ac dec 40 1k 10g
      let tv = -(v($drvp) - v($drvn))/(v($gatep) - v($gaten))
      set vplot = $curplot
      alterparam vin_$loop = 0

      * current injection
      alterparam iin_$loop = 1
      reset
      ac dec 40 1k 10g
      alterparam iin_$loop = 0
      let ti = (i($srcp) - i($srcn))/(1 - i($srcp) + i($srcn))
      let tv = {$vplot}.tv
      let t = (tv*ti - 1)/(tv + ti + 2)
      let mag = db(t)
      let ph = 180/pi*cph(t)
      * a loop whose gain never reaches 1 has no margin to show, and is reported as 0 degrees
      let f_cross = -1
      let ph_cross = -180
      meas ac f_cross when mag=0 fall=1
      meas ac ph_cross find ph when mag=0 fall=1
      let pm = 180 + ph_cross
      if f_cross lt 0
        let pm = 0
      end
      let fc_mhz = f_cross/1e6
      echo "loop $loop at code $codev and $drive = $idv A: crossover $&fc_mhz MHz, margin $&pm deg"
      echo "$figname = $&pm"
      * a collapsed device can show a wide margin on a loop with no gain, so the gain goes beside it
      let gain_db = mag[0]
      echo "loop $loop at code $codev and $drive = $idv A: gain $&gain_db dB at 1 kHz"
      echo "{$loop}_dc_gain_db = $&gain_db"
      destroy $vplot
      destroy $curplot
    end
  end
end

.endc
.end
