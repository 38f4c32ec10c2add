* stage1_loops: phase margin of stage 1's differential and common-mode loops, on the block alone
.param code=16 vin_cm1=0 iin_cm1=0 vin_dm1=0 iin_dm1=0
.include cells/fe_inbuf.spice
.include cells/fe_bias.spice

.include benches/inc/stage1_around.inc

Xdut vdd 0 inp inn outp outn ib_s1 vcm1 rste rsteb c0b c1b c2b c3b c4b
+ sp sn spg sng cmo cmg fe_stage1

* break points: series voltage and shunt current injection at the gate side of each loop
VZCM1 cmg cmo dc 0 ac {vin_cm1}
IZCM1 0 cmg dc 0 ac {iin_cm1}
* The differential loop is closed inside the block through the SP-SPG and SN-SNG links (kit's metal
* resistor). A current across a link is a series voltage of I R_link on its SP side, and the current
* into that side is the link's own, (v(spg) - v(sp))/R_link. R_link comes from a copy of the link
* at the same corner and temperature carrying 1 A DC, and the drive sides np and nn are rebuilt from it.
IVP1 sp spg dc 0 ac {vin_dm1/2}
IVN1 sn sng dc 0 ac {vin_dm1/2} 180
IZP1 0 spg dc 0 ac {iin_dm1/2}
IZN1 0 sng dc 0 ac {iin_dm1/2} 180
IRLREF 0 rlref dc 1
RLREF rlref 0 sky130_fd_pr__res_generic_m1 w=1 l=2
IRLV 0 rlv dc 0 ac {vin_dm1/2}
RLV rlv 0 sky130_fd_pr__res_generic_m1 w=1 l=2
ENP np spg rlv 0 -1
ENN nn sng rlv 0 1
BLP 0 lp i=(v(spg) - v(sp))/v(rlref)
VZP1 lp 0 0
BLN 0 ln i=(v(sng) - v(sn))/v(rlref)
VZN1 ln 0 0
VZNONE none 0 0

.control
let pm_min = 180
foreach codev 0 16 31
  foreach loop cm1 dm1
    set drvn = none
    set gaten = none
    set srcn = vznone
    strcmp differs $loop cm1
    if $differs = 0
      set drvp = cmo
      set gatep = cmg
      set srcp = vzcm1
    else
      set drvp = np
      set drvn = nn
      set gatep = spg
      set gaten = sng
      set srcp = vzp1
      set srcn = vzn1
    end
    alterparam code = $codev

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
    let gain_db = mag[0]
    echo "loop $loop at code $codev: crossover $&fc_mhz MHz, margin $&pm deg, gain $&gain_db dB at 1 kHz"
    echo "{$loop}_dc_gain_db = $&gain_db"
    if pm lt const.pm_min
      let const.pm_min = pm
    end
    destroy $vplot
    destroy $curplot
  end
end
setplot const
echo "pm_min_deg = $&pm_min"
.endc
.end
