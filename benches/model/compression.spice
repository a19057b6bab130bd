rasband model compression: the five steps at 2.1 GHz that the cubic terms and the clip are fitted to
.param vamp=0.01
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1 sin(0 {vamp} 2.1e9)
.include fixture.spice

.control
set num_threads=1
save v(outp) v(outn)
let k = 0

* the steps of the committed fit, kept apart from the p1db bench, whose
* sweep reaches further so that every corner compresses
* each step is read from 10 to 20 ns, because the gain of one tone keeps
* moving for about 100 ns while the bias follows the rectified signal, and
* steps read later put the fitted intercept further above the two-tone
foreach pin -30 -15 -10 -7 -4
  let amplitude = sqrt(8*200*1e-3*10^($pin/10))
  alterparam vamp = $&amplitude
  reset
  tran 10p 20n 0 10p
  let vout = v(outp) - v(outn)
  write p1db_{$&k}.raw vout
  let k = k + 1
end
.endc
.end
