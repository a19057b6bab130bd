rasband servo: iref_a over temperature after a slow ramp, and its settling after supply steps

* the bias block alone, with stand-ins for the replica and the vcas leg
* ramp=1 takes the supply from 0 V to vdd in 1 ms. ramp=0 brings it up to
* 1.62 V and then steps it to 1.98 V and back, each edge 1 us long
.param supply={vdd}
.param ramp=0 tr={ramp ? 1m : 100u} ts={ramp ? 2m : 300u} va={ramp ? supply : 1.62} vb={ramp ? supply : 1.98}
vs vdd 0 dc 0 pwl(0 0 {tr} {va} {ts} {va} {ts+1u} {vb} {ts+40u} {vb} {ts+41u} {va})
xb vdd 0 oa ob rasband_bias
va oa la 0
xla la la 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
vb ob lr 0
xrb lr lb 0 sky130_fd_pr__res_high_po w=1.41 l=11.8
xlb lb lb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* thermometer, 1 V at 27 C and 10 mV per kelvin
itemp 0 temp dc 1m
rtemp temp 0 1k tc1=0.01

.control
set num_threads=1
save i(va) v(temp)

* settling at the corner's temperature
* the supply edges last 1 us, so 100 ns resolves them, and the ramps below
* step at 1 us as the bias bench does; the row figures equal those of 20 ns
* and 100 ns steps to six digits
tran 100n 380u 0 100n
meas tran corner_v avg v(temp) from=290u to=300u
let settle_temp_c = 27 + (corner_v - 1)/0.01
echo "settle_temp_c = $&settle_temp_c"
let ia = i(va)
let settled = 1
let settle_max = 0
foreach step up down
  strcmp rising $step "up"
  let edge_end = 341e-6
  if $rising = 0
    let edge_end = 301e-6
  end
  let window_start = edge_end + 34e-6
  let window_end = edge_end + 39e-6
  meas tran final avg ia from=$&window_start to=$&window_end
  meas tran window_high max ia from=$&window_start to=$&window_end
  meas tran window_low min ia from=$&window_start to=$&window_end

  * a plateau that still drifts by 1 % has not settled, so it gives no figure
  if (window_high - window_low) > 0.01*final
    let settled = 0
  end
  let outside = abs(ia - final) - 0.01*final

  * the last time outside the band, from vectors so that no meas can fail
  let after_edge = (time ge edge_end) * (time le window_start)
  let last_exit = vecmax((outside gt 0) * after_edge * time)
  let edge_settle = 0
  if last_exit > edge_end
    let edge_settle = last_exit - edge_end
  end
  if last_exit > window_start - 1e-6
    let settled = 0
  end
  let edge_us = edge_settle*1e6
  let peak_pct = 100*vecmax(after_edge*abs(ia - final))/final
  echo "settle_{$step}_us = $&edge_us"
  echo "peak_{$step}_pct = $&peak_pct"
  if edge_settle > settle_max
    let settle_max = edge_settle
  end
end
if settled
  let settle_us = settle_max*1e6
  echo "settle_us = $&settle_us"
else
  echo "error: iref_a has not settled within 1 % after a supply step"
end

* iref_a after a 1 ms ramp at each temperature
* reset re-reads the circuit and drops a temperature set before it, so the
* temperature follows the reset and the thermometer reports it
alterparam ramp = 1
foreach celsius -40 27 85
  reset
  option temp=$celsius
  tran 1u 1.1m 0 1u
  meas tran ramp_v avg v(temp) from=1.05m to=1.1m
  meas tran ramp_ia avg i(va) from=1.05m to=1.1m
  let ramp_temp = 27 + (ramp_v - 1)/0.01
  let ramp_ua = ramp_ia*1e6
  if abs(ramp_temp - $celsius) > 0.01
    echo "error: the ramp meant for $celsius C ran at $&ramp_temp C"
    let ramp_ua = -1
  end
  strcmp cold $celsius "-40"
  if $cold = 0
    set cold_ua = "$&ramp_ua"
    set cold_temp_c = "$&ramp_temp"
  end
  strcmp room $celsius "27"
  if $room = 0
    set room_ua = "$&ramp_ua"
  end
  strcmp hot $celsius "85"
  if $hot = 0
    set hot_ua = "$&ramp_ua"
    set hot_temp_c = "$&ramp_temp"
  end
end
echo "ramp_cold_temp_c = $cold_temp_c"
echo "ramp_hot_temp_c = $hot_temp_c"
echo "iref_a_m40_ua = $cold_ua"
echo "iref_a_27_ua = $room_ua"
echo "iref_a_85_ua = $hot_ua"

* the law is (T / 300.15 K)^2.3 about the 27 C current
let cold = $cold_ua
let room = $room_ua
let hot = $hot_ua
if (cold > 0) & (room > 0) & (hot > 0)
  let ramp_ratio = hot/cold
  echo "ramp_ratio = $&ramp_ratio"
  let law_m40_pct = 100*(cold/room/(233.15/300.15)^2.3 - 1)
  let law_85_pct = 100*(hot/room/(358.15/300.15)^2.3 - 1)
  let law_error_pct = max(abs(law_m40_pct), abs(law_85_pct))
  echo "law_m40_pct = $&law_m40_pct"
  echo "law_85_pct = $&law_85_pct"
  echo "law_error_pct = $&law_error_pct"
end
.endc
.end
