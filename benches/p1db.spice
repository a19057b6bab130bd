rasband p1db: input compression at 2.1 GHz from five short transients
.param vamp=0.01
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1 sin(0 {vamp} 2.1e9)
.include fixture.spice

.control
set num_threads=1
save v(outp) v(outn) v(srcp) v(srcn)
let k = 0

* the steps reach 0 dBm so that every corner compresses by 1 dB, and the
* post script checks each source against the powers that it is given
foreach pin -30 -10 -6 -3 0
  let amplitude = sqrt(8*200*1e-3*10^($pin/10))
  alterparam vamp = $&amplitude
  reset
  tran 10p 40n 0 10p
  let vout = v(outp) - v(outn)
  let vin = v(srcp) - v(srcn)
  write p1db_{$&k}.raw vout vin
  let k = k + 1
end
.endc
.end
