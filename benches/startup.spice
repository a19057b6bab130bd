rasband startup: pair current after a slow supply ramp
vsupply vdd 0 pwl(0 0 1m {vdd})
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save l.xdut.xcoilp.l1#branch l.xdut.xcoiln.l1#branch

* each coil carries exactly one side's drain current at dc
* the 1 us step limit follows the bias loop, whose decoupling settles in well
* under a microsecond, and lets the 2 GHz tanks go unresolved
tran 1u 1.1m 0 1u
let pair = abs(l.xdut.xcoilp.l1#branch) + abs(l.xdut.xcoiln.l1#branch)
meas tran core find pair at=1.1m
let core_ma = core*1e3
echo "core_ma = $&core_ma"
.endc
.end
