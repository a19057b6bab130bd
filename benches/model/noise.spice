rasband model noise: input noise at the band centres from two source resistances, at -40, 27 and 85 C
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1

* the second source resistance parts the noise voltage from the noise current
foreach celsius -40 27 85
  set label = $celsius
  strcmp cold $celsius "-40"
  if $cold = 0
    set label = m40
  end
  foreach leg 100 400
    foreach band 18 19 21
      alterparam band = $band
      reset
      option temp=$celsius
      alter rsrcp = $leg
      alter rsrcn = $leg
      echo "analysis noise_{$leg}_{$band}_{$label}"
      let low = $band*1e8 - 10e6
      let high = $band*1e8 + 10e6
      noise v(outp,outn) vsrc lin 3 $&low $&high
      setplot previous
      write noise_{$leg}_{$band}_{$label}.raw inoise_spectrum
    end
  end
end
.endc
.end
