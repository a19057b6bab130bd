rasband p1db: input compression at 2.1 GHz from five short transients
.param vamp=0.01
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1 sin(0 {vamp} 2.1e9)
.include fixture.spice

.control
set num_threads=1
save v(outp) v(outn)
save v(xdut.xcore.xtank.gate0) v(xdut.xcore.xtank.unit0p) v(xdut.xcore.xtank.unit0n)
save v(xdut.xcore.xtank.gate1) v(xdut.xcore.xtank.unit1p) v(xdut.xcore.xtank.unit1n)
save v(xdut.xcore.xatten.gatelg) v(xdut.xcore.xatten.shuntp) v(xdut.xcore.xatten.shuntn)
let k = 0
foreach pin -30 -15 -10 -7 -4
  let amplitude = sqrt(8*200*1e-3*10^($pin/10))
  alterparam vamp = $&amplitude
  reset
  tran 10p 40n 0 10p
  let vout = v(outp) - v(outn)
  write p1db_{$&k}.raw vout

  * off switches at -15 dBm must stay below threshold
  if $pin = -15
    let band0_p = v(xdut.xcore.xtank.gate0) - v(xdut.xcore.xtank.unit0p)
    let band0_n = v(xdut.xcore.xtank.gate0) - v(xdut.xcore.xtank.unit0n)
    let band0 = (band0_p + band0_n + abs(band0_p - band0_n))/2
    let band1_p = v(xdut.xcore.xtank.gate1) - v(xdut.xcore.xtank.unit1p)
    let band1_n = v(xdut.xcore.xtank.gate1) - v(xdut.xcore.xtank.unit1n)
    let band1 = (band1_p + band1_n + abs(band1_p - band1_n))/2
    let lowgain_p = v(xdut.xcore.xatten.gatelg) - v(xdut.xcore.xatten.shuntp)
    let lowgain_n = v(xdut.xcore.xatten.gatelg) - v(xdut.xcore.xatten.shuntn)
    let lowgain = (lowgain_p + lowgain_n + abs(lowgain_p - lowgain_n))/2
    meas tran vgs_band0 max band0 from=20n to=40n
    meas tran vgs_band1 max band1 from=20n to=40n
    meas tran vgs_lowgain max lowgain from=20n to=40n
    echo "off_vgs_band0_v = $&vgs_band0"
    echo "off_vgs_band1_v = $&vgs_band1"
    echo "off_vgs_lowgain_v = $&vgs_lowgain"
  end
  let k = k + 1
end
.endc
.end
