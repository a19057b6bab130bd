rasband noise: noise figure at each band centre
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
foreach name 1g8 1g9 2g1
  strcmp is_1g8 $name 1g8
  strcmp is_2g1 $name 2g1
  if $is_1g8 = 0
    alterparam band0 = 1
    alterparam band1 = 1
    set low = 1.79e9
    set high = 1.81e9
  else
    if $is_2g1 = 0
      alterparam band0 = 0
      alterparam band1 = 0
      set low = 2.09e9
      set high = 2.11e9
    else
      alterparam band0 = 1
      alterparam band1 = 0
      set low = 1.89e9
      set high = 1.91e9
    end
  end
  reset
  noise v(outp,outn) vsrc lin 3 $low $high
  setplot previous
  write noise_{$name}.raw inoise_spectrum
end

* low gain, 2.1 GHz code
alterparam band0 = 0
alterparam band1 = 0
alterparam lowgain = 1
reset
noise v(outp,outn) vsrc lin 3 2.09e9 2.11e9
setplot previous
write noise_low.raw inoise_spectrum
.endc
.end
