* trim search as the chip runs it: for each bit, MSB first, one calibration step of the tuner
* on the whole chain, keeping the trial bit when CMP is high; leaves the result in const.found_code
let found_code = 0
foreach bit 16 8 4 2 1
  let trial = const.found_code + $bit
  alterparam code = $&trial
  alterparam cal = 1
  alterparam pd_start = 0
  reset
  tran 0.05n 75n
  meas tran cmp_level find v(cmp) at=72n
  meas tran vdd_level find v(vdd) at=72n
  if cmp_level gt vdd_level/2
    let const.found_code = trial
  end
  destroy $curplot
end
alterparam cal = 0
alterparam code = $&const.found_code
reset
echo "code = $&const.found_code"
