rasband_bias block bench: outputs into stand-ins for the lna loads, fixed supply and 1 ms ramp

* every figure is an average over the last 50 us of one transient, because an
* operating point can leave the loop in its zero-current state
* the 1 us step limit follows the bias loop, as in the startup bench. At 10 ns
* the extracted block took nine minutes a corner and gave the same figures

* copy 1: fixed supply
vs1 vdd1 0 dc {vdd}
vm1 vdd1 vc1 0
xb1 vc1 0 oa1 ob1 rasband_bias
va1 oa1 la1 0
xla1 la1 la1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
vb1 ob1 lr1 0
xrb1 lr1 lb1 0 sky130_fd_pr__res_high_po w=1.41 l=11.8
xlb1 lb1 lb1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* copy 2: supply ramp from 0 V over 1 ms
vs2 vdd2 0 dc 0 pwl(0 0 1m {vdd})
vm2 vdd2 vc2 0
xb2 vc2 0 oa2 ob2 rasband_bias
va2 oa2 la2 0
xla2 la2 la2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
vb2 ob2 lr2 0
xrb2 lr2 lb2 0 sky130_fd_pr__res_high_po w=1.41 l=11.8
xlb2 lb2 lb2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* copy 3: fixed supply, iref_b held 0.3 V below vdd
vs3 vdd3 0 dc {vdd}
xb3 vdd3 0 oa3 ob3 rasband_bias
va3 oa3 la3 0
xla3 la3 la3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
vb3 ob3 0 dc {vdd-0.3}

.control
set num_threads=1
save i(vm1) i(va1) i(vb1) v(vc1) v(ob1) v(xb1.st) i(vm2) i(va2) i(vb2) v(xb2.st) i(va3) i(vb3)
tran 1u 1.2m 0 1u
meas tran m_ia1 avg i(va1) from=1.15m to=1.2m
meas tran m_ib1 avg i(vb1) from=1.15m to=1.2m
meas tran m_is1 avg i(vm1) from=1.15m to=1.2m
let vsd_w = v(vc1)-v(ob1)
meas tran m_vsd1 avg vsd_w from=1.15m to=1.2m
meas tran m_vb1 avg v(ob1) from=1.15m to=1.2m
meas tran m_st1 avg v(xb1.st) from=1.15m to=1.2m
meas tran m_ia2 avg i(va2) from=1.15m to=1.2m
meas tran m_ib2 avg i(vb2) from=1.15m to=1.2m
meas tran m_is2 avg i(vm2) from=1.15m to=1.2m
meas tran m_st2 avg v(xb2.st) from=1.15m to=1.2m
meas tran m_ia3 avg i(va3) from=1.15m to=1.2m
meas tran m_ib3 avg i(vb3) from=1.15m to=1.2m
let iref_a_ua = m_ia1*1e6
let iref_b_ua = m_ib1*1e6
let bias_supply_ua = (m_is1 - m_ia1 - m_ib1)*1e6
let iref_b_vsd = m_vsd1
let iref_b_node = m_vb1
let startup_node_v = m_st1
let iref_b_0v3_pct = 100*m_ib3/m_ib1
let ramp_iref_a_ua = m_ia2*1e6
let ramp_iref_b_ua = m_ib2*1e6
let ramp_bias_supply_ua = (m_is2 - m_ia2 - m_ib2)*1e6
let ramp_startup_node_v = m_st2
echo "iref_a_ua = $&iref_a_ua"
echo "iref_b_ua = $&iref_b_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "iref_b_vsd = $&iref_b_vsd"
echo "iref_b_node = $&iref_b_node"
echo "startup_node_v = $&startup_node_v"
echo "iref_b_0v3_pct = $&iref_b_0v3_pct"
echo "ramp_iref_a_ua = $&ramp_iref_a_ua"
echo "ramp_iref_b_ua = $&ramp_iref_b_ua"
echo "ramp_bias_supply_ua = $&ramp_bias_supply_ua"
echo "ramp_startup_node_v = $&ramp_startup_node_v"
.endc
.end
