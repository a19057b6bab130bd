cubic limiter driven from a matched 200 ohm source at 2.1 GHz, five input powers
.param emf=0.04

V1 src 0 sin(0 {emf} 2.1e9)
Rs src in 200
Rin in 0 200

* vout = 4 (v(in) - 10 v(in)^3), so the fundamental falls by 7.5 a^2 at input amplitude a
* the cube is written as a product because ngspice takes the magnitude of a negative base in ^ and **
B1 outp 0 V = 2 * (v(in) - 10 * v(in) * v(in) * v(in))
B2 outn 0 V = -2 * (v(in) - 10 * v(in) * v(in) * v(in))
Rp outp 0 2k
Rn outn 0 2k

.control
set num_threads=1
let step = 0
foreach power -30 -25 -20 -15 -10
  let amplitude = sqrt(1600 * 10^(($power - 30) / 10))
  alterparam emf = $&amplitude
  reset
  tran 2p 12n 0 2p
  let vout = v(outp) - v(outn)
  * a bare copy of v(src) would be written as v(vin)
  let vin = v(src) - 0
  set file = "p1db_{$&step}.raw"
  write $file vout vin
  let step = step + 1
end
.endc
.end
