* trim: one trim step of every time constant around the calibrated code
.include cells/fe_top.spice
.param pd_start=0 rst_start=0 t_pd=1 t_rst=1 code=16 cal=0 probe=0
.include benches/inc/pins.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

* idle sensor
Isens sens 0 0
Csens sens 0 100p
Rsens sens in 50
Cadcp outp 0 2p
Cadcn outn 0 2p

* code lines for the copies, from inverters of the macro's own kind
Xcode vdd 0 0 0 0 0 0 code0 code1 code2 code3 code4
+ pdi pdbi rste rsteb calrst calgo calgob strobe strobeb
+ c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b fe_inbuf

* Copies of each array with its resistor, wired as in the chain. Their nodes sit at the chain's own
* operating levels, so every switch sees the source and gate levels it has in the macro. The step
* depends on the ratio of the array's capacitance between codes, not on R or cnom, so the copies
* only need to follow the structure of each cell.

* C_f1 with R_f1, the feedback of stage 1 from OUT1P to its summing node
Ef1a f1a_dc 0 xdut.xchain.out1p 0 1
Vf1a f1a f1a_dc dc 0 ac 1
Ef1b f1b_dc 0 xdut.s1sn 0 1
Vf1b f1b f1b_dc dc 0
XRF1A f1b f1m 0 sky130_fd_pr__res_high_po w=1.41 l=8.55
XRF1B f1m f1a 0 sky130_fd_pr__res_high_po w=1.41 l=8.55
XCF1 f1a f1b c0b c1b c2b c3b c4b fe_capdac_hi cnom=2.68p

* C_c with R_d, in series from OUT1P into stage 2's virtual ground
Ecca cca_dc 0 xdut.xchain.out1p 0 1
Vcca cca cca_dc dc 0 ac 1
XRD cca ccx 0 sky130_fd_pr__res_high_po w=1.41 l=7.466
XCC ccx ccb c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vdd 0 fe_capdac cnom=6.25p
Eccb ccb 0 xdut.s2sp 0 1
Cw_ccx ccx 0 10f

* C_f2 with R_f2, the feedback of stage 2 from OUTP to its summing node
Ef2a f2a_dc 0 outp 0 1
Vf2a f2a f2a_dc dc 0 ac 1
Ef2b f2b_dc 0 xdut.s2sn 0 1
Vf2b f2b f2b_dc dc 0
XRF2 f2b f2a 0 sky130_fd_pr__res_high_po w=1.41 l=44.96
XCF2 f2a f2b c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vdd 0 fe_capdac cnom=1.169p

* CT with RT, from OUTPRE to VDD
Eta ta_dc 0 xdut.xchain.outpre 0 1
Vta ta ta_dc dc 0 ac 1
XRT vdd ta 0 sky130_fd_pr__res_high_po w=1.41 l=27.4
XCT ta vdd c0b c1b c2b c3b c4b fe_capdac_vdd cnom=10.33p

* The replica is measured in place, with all that loads its node, by driving the top of R_rep at the
* threshold level while the charge switch is open. The link is a teraohm during the trim search.
Erep rep_dc 0 xdut.xchain.xtune.vth 0 1
Vrep rep rep_dc dc 0 ac 1
Rrep rep xdut.xchain.xtune.rtop {1m + (1 - probe)*1T}

.control
.include benches/inc/sar.inc
set filetype=binary

* window of three codes around the calibrated one, kept inside the array at its ends
setplot const
let centre = found_code
if centre lt 1
  let centre = 1
end
if centre gt 30
  let centre = 30
end
let omega = 2*pi*8e6
let step_min = 100
let step_max = -100
foreach array cf1 cc cf2 ct rep
  foreach side low mid high
    let tau_{$side}_{$array} = 0
  end
end

alterparam probe = 1
foreach side low mid high
  let trial = const.centre - 1
  strcmp differs $side mid
  if $differs = 0
    let trial = const.centre
  end
  strcmp differs $side high
  if $differs = 0
    let trial = const.centre + 1
  end
  alterparam code = $&trial
  reset
  ac lin 1 8meg 8meg

  * parallel R-C, Y = 1/R + j w C
  let y = i(vf1b)
  let const.tau_{$side}_cf1 = imag(y)/(const.omega*real(y))
  let y = i(vf2b)
  let const.tau_{$side}_cf2 = imag(y)/(const.omega*real(y))
  let y = i(vta)
  let const.tau_{$side}_ct = imag(y)/(const.omega*real(y))

  * series R-C, Z = R + 1/(j w C)
  let z = 1/i(vcca)
  let const.tau_{$side}_cc = -real(z)/(const.omega*imag(z))
  let z = 1/i(vrep)
  let const.tau_{$side}_rep = -real(z)/(const.omega*imag(z))
  destroy $curplot
end
alterparam probe = 0

setplot const
foreach array cf1 cc cf2 ct rep
  let down = 100*(tau_mid_{$array}/tau_low_{$array} - 1)
  let up = 100*(tau_high_{$array}/tau_mid_{$array} - 1)
  let tau_ns = 1e9*tau_mid_{$array}
  echo "tau_{$array}_ns = $&tau_ns"
  echo "step_{$array}_down_pct = $&down"
  echo "step_{$array}_up_pct = $&up"
  if down lt step_min
    let step_min = down
  end
  if up lt step_min
    let step_min = up
  end
  if down gt step_max
    let step_max = down
  end
  if up gt step_max
    let step_max = up
  end
end
echo "trim_step_min_pct = $&step_min"
echo "trim_step_max_pct = $&step_max"
.endc
.end
