rasband mismatch: single-ended gain imbalance at the band centres
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save v(outp) v(outn) v(mp) v(mn)
foreach lowgain 0 1
  if $lowgain = 0
    set mode = ""
  else
    set mode = "_lowgain"
  end
  set imbalance = 0
  foreach band 18 19 21
    strslice units $band 0 1
    strslice tenths $band 1 1
    set name = "{$units}g{$tenths}"
    set centre = "{$band}e8"
    alterparam band = $band
    alterparam lowgain = $lowgain
    reset
    ac lin 1 $centre $centre
    let difference = abs(db(v(outp)) - db(v(outn)))
    let value = difference
    echo "imbalance{$mode}_{$name}_db = $&value"
    if value > $imbalance
      set imbalance = "$&value"
    end
  end
  echo "imbalance{$mode}_db = $imbalance"
end
.endc
.end
