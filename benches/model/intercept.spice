rasband model intercept: a short two-tone of the transistors at 2.10 and 2.11 GHz, which the fit never uses
.param tone=0.01
vsupply vdd 0 {vdd}
vsrc srcp tones dc 0 ac 1 sin(0 {tone} 2.10e9)
vsecond tones srcn dc 0 sin(0 {tone} 2.11e9)
.include fixture.spice

.control
set num_threads=1
save v(outp) v(outn)
set tone_dbm = -30
let amplitude = sqrt(8*200*1e-3*10^($tone_dbm/10))
alterparam tone = $&amplitude
reset

* the rectified tones move the bias for tens of ns, so the 100 ns window
* (210 and 211 periods and one beat) begins at 50 ns; at tt this gives IIP3
* within 0.03 dB of a 5 ps step with reltol 1e-4 and a 120 ns start
tran 10p 150n 0 10p
let vout = v(outp) - v(outn)
write twotone.raw vout
echo "tone: $tone_dbm"
.endc
.end
