cubic transconductor driven by two tones at 2.10 and 2.11 GHz from a matched 200 ohm source, five powers
.param emf=0.01

V1 src tone sin(0 {emf} 2.10e9)
V2 tone 0 sin(0 {emf} 2.11e9)
Rs src in 200
Rin in 0 200

* i = g1 v - g3 v^3 with g1 = 10 mS and g3 = 10 mS/V^2 into 1 kohm, driven both ways
* the cube is written as a product because ngspice takes the magnitude of a negative base in ^ and **
B1 0 outp I = 0.01 * v(in) - 0.01 * v(in) * v(in) * v(in)
B2 outn 0 I = 0.01 * v(in) - 0.01 * v(in) * v(in) * v(in)
Routp outp 0 1k
Routn outn 0 1k

* ngspice's default reltol leaves IM3 0.15 dB low at -40 dBm, so the tolerance is tightened
.options reltol=1e-6 vntol=1e-12

.control
set num_threads=1
let step = 0
foreach power -40 -35 -30 -25 -20
  let amplitude = sqrt(1600 * 10^(($power - 30) / 10))
  alterparam emf = $&amplitude
  reset
  tran 10p 100n 0 10p
  let vout = v(outp) - v(outn)
  set file = "twotone_{$&step}.raw"
  write $file vout
  let step = step + 1
end
.endc
.end
