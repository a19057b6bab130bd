rasband iref: iref_a of one bias copy at a fixed supply, at the corner's temperature, -40 C and 85 C

* trapezoidal integration rings on the servo's high-impedance nodes at a
* 10 ns step, which reads as a current that has not settled
.options method=gear

* one copy with the lna's stand-in loads, brought up in 1 us
vs vdd 0 pwl(0 0 1u {vdd})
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
save i(va) i(vb) v(temp)

* the corner's own temperature first, then -40 and 85 C
* reset re-reads the circuit and drops a temperature set before it, so each
* temperature follows its reset and the thermometer reports it
set good = 1
foreach celsius corner -40 85
  strcmp own $celsius "corner"
  if $own ne 0
    reset
    option temp=$celsius
  end
  tran 10n 20u 0 10n
  meas tran kelvin_v avg v(temp) from=18u to=20u
  meas tran ia avg i(va) from=18u to=20u
  meas tran ia_high max i(va) from=18u to=20u
  meas tran ia_low min i(va) from=18u to=20u
  meas tran ib avg i(vb) from=18u to=20u
  let run_temp = 27 + (kelvin_v - 1)/0.01
  let ia_ua = ia*1e6
  let ib_ua = ib*1e6

  * a current still moving by 0.1 % over the window has not settled
  if (ia_high - ia_low) > 1e-3*ia
    echo "error: iref_a has not settled at $&run_temp C"
    set good = 0
  end
  if $own ne 0
    if abs(run_temp - $celsius) > 0.01
      echo "error: the run meant for $celsius C ran at $&run_temp C"
      set good = 0
    end
  end
  strcmp cold $celsius "-40"
  if $own = 0
    set corner_ua = "$&ia_ua"
    set corner_b_ua = "$&ib_ua"
    set corner_c = "$&run_temp"
  end
  if $cold = 0
    set cold_ua = "$&ia_ua"
  end
  strcmp hot $celsius "85"
  if $hot = 0
    set hot_ua = "$&ia_ua"
  end
end
if $good
  echo "temp_c = $corner_c"
  echo "iref_a_ua = $corner_ua"
  echo "iref_b_ua = $corner_b_ua"
  echo "iref_a_m40_ua = $cold_ua"
  echo "iref_a_85_ua = $hot_ua"
  let hot = $hot_ua
  let cold = $cold_ua
  let iref_a_ratio = hot/cold
  echo "iref_a_ratio = $&iref_a_ratio"
end
.endc
.end
