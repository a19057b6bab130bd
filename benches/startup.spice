rasband startup: pair current after a slow supply ramp
vsupply vdd 0 pwl(0 0 1m {vdd})
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save @m.xdut.xcore.xlna.xm1p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xlna.xm1n.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xlna.xm1r.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xlna.xm1p.msky130_fd_pr__nfet_01v8[gm]
save v(vdd) v(xdut.iref_b) v(xdut.xcore.xlna.vcas)
tran 10n 1.1m 0 10n
let pair = @m.xdut.xcore.xlna.xm1p.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xlna.xm1n.msky130_fd_pr__nfet_01v8[id]
let replica = @m.xdut.xcore.xlna.xm1r.msky130_fd_pr__nfet_01v8[id]
let vsd_vec = v(vdd) - v(xdut.iref_b)
meas tran core find pair at=1.1m
meas tran replica_end find replica at=1.1m
meas tran gm_end find @m.xdut.xcore.xlna.xm1p.msky130_fd_pr__nfet_01v8[gm] at=1.1m
meas tran vcas find v(xdut.xcore.xlna.vcas) at=1.1m
meas tran vsd find vsd_vec at=1.1m
let core_ma = core*1e3
let ratio = core/(2*replica_end)
let gm_ms = gm_end*1e3
echo "core_ma = $&core_ma"
echo "mirror_ratio = $&ratio"
echo "gm_side_ms = $&gm_ms"
echo "vcas_v = $&vcas"
echo "iref_b_vsd_v = $&vsd"
.endc
.end
