rasband mismatch: single-ended gain imbalance at the band centres
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save v(outp) v(outn) v(mp) v(mn)
set imbalance = 0
foreach name 1g8 1g9 2g1
  strcmp is_1g8 $name 1g8
  strcmp is_2g1 $name 2g1
  if $is_1g8 = 0
    alterparam band0 = 1
    alterparam band1 = 1
    set centre = 1.8e9
  else
    if $is_2g1 = 0
      alterparam band0 = 0
      alterparam band1 = 0
      set centre = 2.1e9
    else
      alterparam band0 = 1
      alterparam band1 = 0
      set centre = 1.9e9
    end
  end
  reset
  ac lin 1 $centre $centre
  let difference = abs(db(v(outp)) - db(v(outn)))
  let value = difference
  echo "imbalance_{$name}_db = $&value"
  if value > $imbalance
    set imbalance = "$&value"
  end
end
echo "imbalance_db = $imbalance"
.endc
.end
