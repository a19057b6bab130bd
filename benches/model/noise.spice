rasband model noise: input noise at the band centres from two source resistances
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1

* the second source resistance parts the noise voltage from the noise current
foreach leg 100 400
  foreach band 18 19 21
    alterparam band = $band
    reset
    alter rsrcp = $leg
    alter rsrcn = $leg
    let low = $band*1e8 - 10e6
    let high = $band*1e8 + 10e6
    noise v(outp,outn) vsrc lin 3 $&low $&high
    setplot previous
    write noise_{$leg}_{$band}.raw inoise_spectrum
  end
end
.endc
.end
