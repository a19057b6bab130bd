rasband twotone: intermodulation of two equal tones at 2.10 and 2.11 GHz, high gain, 2.1 GHz band
.param vamp=0.01
vsupply vdd 0 {vdd}
vtone1 srcp srctone dc 0 sin(0 {vamp} 2.10e9)
vtone2 srctone srcn dc 0 sin(0 {vamp} 2.11e9)
.include fixture.spice

* the default reltol and a 10 ps step put IIP3 at -40 dBm 0.19 dB high, and
* these agree with reltol 1e-5 within 0.01 dB
.options reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn)

* available power of each tone, in dBm
* the rectified tones move the bias for about 100 ns, and IM3 read 1.5 dB low
* after a 20 ns start, so the 100 ns window (210 and 211 periods and one beat)
* begins at 120 ns
let step = 0
foreach pin -40 -35 -30 -25 -20
  let amplitude = sqrt(8*200*1e-3*10^($pin/10))
  alterparam vamp = $&amplitude
  reset
  tran 5p 220n 0 5p
  let vout = v(outp) - v(outn)
  write twotone_{$&step}.raw vout
  let step = step + 1
end
.endc
.end
