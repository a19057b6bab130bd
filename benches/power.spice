rasband power: supply power at idle from a transient, in every mode
vsupply vdd 0 pwl(0 0 10u {vdd})
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save i(vsupply) v(vdd)
set power_max = 0
foreach mode 1g8 1g9 2g1 low
  strcmp is_1g8 $mode 1g8
  strcmp is_1g9 $mode 1g9
  strcmp is_low $mode low
  alterparam band0 = 0
  alterparam band1 = 0
  alterparam lowgain = 0
  if $is_1g8 = 0
    alterparam band0 = 1
    alterparam band1 = 1
  end
  if $is_1g9 = 0
    alterparam band0 = 1
  end
  if $is_low = 0
    alterparam lowgain = 1
  end
  reset
  tran 10n 30u 0 10n
  let supply = -v(vdd)*i(vsupply)
  meas tran average avg supply from=20u to=30u
  let power_mode = average*1e3
  echo "power_{$mode}_mw = $&power_mode"
  if power_mode > $power_max
    set power_max = "$&power_mode"
  end
end
echo "power_mw = $power_max"
.endc
.end
