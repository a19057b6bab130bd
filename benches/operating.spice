rasband operating point inside the core, a design bench run with --schematic
vsupply vdd 0 pwl(0 0 10u {vdd})
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save @m.xdut.xcore.xlna.xm1p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xlna.xm1n.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xlna.xm1r.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xlna.xm1p.msky130_fd_pr__nfet_01v8[gm]
save @m.xdut.xcore.xlna.xm2p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xlna.xm1p.msky130_fd_pr__nfet_01v8[vds]
save v(vdd) v(xdut.iref_b) v(xdut.xcore.vsw) v(xdut.xcore.xlna.vcas) v(inp)

* supply ramp first, because a failed operating point would leave the bias
* loop in its zero-current state
tran 1u 30u 0 1u
let pair = @m.xdut.xcore.xlna.xm1p.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xlna.xm1n.msky130_fd_pr__nfet_01v8[id]
let replica = @m.xdut.xcore.xlna.xm1r.msky130_fd_pr__nfet_01v8[id]
let vsd_vec = v(vdd) - v(xdut.iref_b)
meas tran pair_end find pair at=30u
meas tran replica_end find replica at=30u
meas tran gm_end find @m.xdut.xcore.xlna.xm1p.msky130_fd_pr__nfet_01v8[gm] at=30u
meas tran vds_cascode find @m.xdut.xcore.xlna.xm2p.msky130_fd_pr__nfet_01v8[vds] at=30u
meas tran vds_input find @m.xdut.xcore.xlna.xm1p.msky130_fd_pr__nfet_01v8[vds] at=30u
meas tran vcas find v(xdut.xcore.xlna.vcas) at=30u
meas tran vsw find v(xdut.xcore.vsw) at=30u
meas tran vgate find v(inp) at=30u
meas tran vsd find vsd_vec at=30u
let pair_ma = pair_end*1e3
let ratio = pair_end/(2*replica_end)
let gm_ms = gm_end*1e3
echo "pair_ma = $&pair_ma"
echo "mirror_ratio = $&ratio"
echo "gm_side_ms = $&gm_ms"
echo "vds_input_v = $&vds_input"
echo "vds_cascode_v = $&vds_cascode"
echo "vcas_v = $&vcas"
echo "vsw_v = $&vsw"
echo "gate_v = $&vgate"
echo "iref_b_vsd_v = $&vsd"
.endc
.end
