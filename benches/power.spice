rasband power: supply power at idle from a transient
vsupply vdd 0 pwl(0 0 10u {vdd})
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save i(vsupply) v(vdd)
tran 10n 30u 0 10n
let supply = -v(vdd)*i(vsupply)
meas tran power avg supply from=20u to=30u
let power_mw = power*1e3
echo "power_mw = $&power_mw"
.endc
.end
