rasband ac: gain, s11, spans and gain step
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save v(outp) v(outn) v(mp) v(mn) v(xdut.tankp) v(xdut.tankn)

* high gain, each band in its own code
set gain_min = 1e3
foreach band 18 19 21
  strslice units $band 0 1
  strslice tenths $band 1 1
  set name = "{$units}g{$tenths}"
  set centre = "{$band}e8"
  alterparam band = $band
  reset
  ac lin 361 1.2e9 3.0e9
  let gain = db((v(outp) - v(outn)) / (v(mp) - v(mn)))
  let s11 = db(2*(v(mp) - v(mn)) - 1)
  meas ac g_centre find gain at=$centre
  meas ac s_centre find s11 at=$centre
  meas ac g_peak max gain
  meas ac f_peak max_at gain
  let f_peak_ghz = f_peak/1e9
  echo "peak_{$name}_ghz = $&f_peak_ghz"
  let edge = g_peak - 3
  meas ac f_lo when gain=edge rise=1
  meas ac f_hi when gain=edge fall=last
  let f_lo_ghz = f_lo/1e9
  let f_hi_ghz = f_hi/1e9
  echo "gain_{$name}_db = $&g_centre"
  echo "s11_{$name}_db = $&s_centre"
  echo "span_{$name}_lo_ghz = $&f_lo_ghz"
  echo "span_{$name}_hi_ghz = $&f_hi_ghz"
  if g_centre < $gain_min
    set gain_min = "$&g_centre"
  end
  if $band = 21
    set g_high_2g1 = "$&g_centre"
    set s_high_2g1 = "$&s_centre"
    let divider = db((v(outp) - v(outn)) / (v(xdut.tankp) - v(xdut.tankn)))
    meas ac loss_high find divider at=2.1e9
    echo "divider_high_db = $&loss_high"
    let tank = db(v(xdut.tankp) - v(xdut.tankn))
    meas ac f_high_peak max_at tank
    set tank_high_peak = "$&f_high_peak"
  end
end
echo "gain_min_db = $gain_min"

* low gain, 2.1 GHz code
alterparam band = 21
alterparam lowgain = 1
reset
ac lin 361 1.2e9 3.0e9
let gain = db((v(outp) - v(outn)) / (v(mp) - v(mn)))
let divider = db((v(outp) - v(outn)) / (v(xdut.tankp) - v(xdut.tankn)))
let s11 = db(2*(v(mp) - v(mn)) - 1)
meas ac g_low find gain at=2.1e9
meas ac s_low find s11 at=2.1e9
meas ac loss_low find divider at=2.1e9
let tank = db(v(xdut.tankp) - v(xdut.tankn))
meas ac f_low_peak max_at tank
let step = $g_high_2g1 - g_low
let f_low_peak_ghz = f_low_peak/1e9
echo "gain_low_db = $&g_low"
echo "s11_low_db = $&s_low"
echo "step_2g1_db = $&step"
echo "divider_low_db = $&loss_low"
let low_shift = 100*(f_low_peak/$tank_high_peak - 1)
echo "low_peak_ghz = $&f_low_peak_ghz"
echo "low_shift_pct = $&low_shift"

* control pins left open must read as band 00 in high gain
alterparam lowgain = 0
alterparam pin_open = 1
reset
ac lin 361 1.2e9 3.0e9
let gain = db((v(outp) - v(outn)) / (v(mp) - v(mn)))
let s11 = db(2*(v(mp) - v(mn)) - 1)
meas ac g_open find gain at=2.1e9
meas ac s_open find s11 at=2.1e9
let open_delta = abs(g_open - $g_high_2g1) + abs(s_open - $s_high_2g1)
echo "gain_open_2g1_db = $&g_open"
echo "open_delta_db = $&open_delta"
.endc
.end
