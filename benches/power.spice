rasband power: supply power at idle from a transient, in every mode
vsupply vdd 0 pwl(0 0 10u {vdd})
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save i(vsupply) v(vdd) l.xdut.xcoilp.l1#branch l.xdut.xcoiln.l1#branch
set power_max = 0
foreach mode 18 19 21 low
  strcmp is_low $mode low
  if $is_low = 0
    set name = low
    alterparam band = 21
    alterparam lowgain = 1
  else
    strslice units $mode 0 1
    strslice tenths $mode 1 1
    set name = "{$units}g{$tenths}"
    alterparam band = $mode
  end
  reset

  * idle power is a settled level, so the step follows the bias loop, not the
  * 2 GHz tanks. 10 ns gave the same figures to six digits at five times the time
  tran 100n 30u 0 100n
  let supply = -v(vdd)*i(vsupply)
  meas tran average avg supply from=20u to=30u
  let power_mode = average*1e3
  echo "power_{$name}_mw = $&power_mode"

  * each coil carries exactly one side's drain current
  strcmp is_2g1 $name "2g1"
  if $is_2g1 = 0
    let pair = abs(l.xdut.xcoilp.l1#branch) + abs(l.xdut.xcoiln.l1#branch)
    meas tran pair_average avg pair from=20u to=30u
    let pair_ma = pair_average*1e3
    echo "pair_ma = $&pair_ma"
  end
  if power_mode > $power_max
    set power_max = "$&power_mode"
  end
end
echo "power_mw = $power_max"
.endc
.end
