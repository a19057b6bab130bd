rasband noise: noise figure at each band centre
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
foreach band 18 19 21
  strslice units $band 0 1
  strslice tenths $band 1 1
  set name = "{$units}g{$tenths}"
  alterparam band = $band
  reset
  let low = $band*1e8 - 10e6
  let high = $band*1e8 + 10e6
  noise v(outp,outn) vsrc lin 3 $&low $&high
  setplot previous
  write noise_{$name}.raw inoise_spectrum
end

* low gain, 2.1 GHz code
alterparam band = 21
alterparam lowgain = 1
reset
noise v(outp,outn) vsrc lin 3 2.09e9 2.11e9
setplot previous
write noise_low.raw inoise_spectrum
.endc
.end
