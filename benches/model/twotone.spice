rasband model two-tone: 2.10 and 2.11 GHz, equal tones
.param tone=0.01
vsupply vdd 0 {vdd}
vsrc srcp tones dc 0 ac 1 sin(0 {tone} 2.10e9)
vsecond tones srcn dc 0 sin(0 {tone} 2.11e9)
.include fixture.spice

.control
set num_threads=1
set tone_dbm = -30
let amplitude = sqrt(8*200*1e-3*10^($tone_dbm/10))
alterparam tone = $&amplitude
reset

* 100 ns of settling, then 100 ns that hold whole periods of both tones and
* of their products; the 1 ps step keeps resampling products below -90 dBc
tran 1p 200n 0 1p
let vout = v(outp) - v(outn)
write twotone.raw vout
echo "tone: $tone_dbm"
.endc
.end
