rasband stress: device voltages at each mode's gain peak, the largest input within the rating, and off-switch margins at -15 dBm, a design bench run with --schematic
.param vamp=0.1 frequency=2.1e9
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1 sin(0 {vamp} {frequency})
.include fixture.spice

.control
set num_threads=1

* core devices as figure name and instance
* stress_max_device and stress_other_device count entries from 1
set devices = (
+ input_p xdut.xcore.xlna.xm1p
+ input_n xdut.xcore.xlna.xm1n
+ cascode_p xdut.xcore.xlna.xm2p
+ cascode_n xdut.xcore.xlna.xm2n
+ replica xdut.xcore.xlna.xm1r
+ replica_cascode xdut.xcore.xlna.xm2r
+ vcas_diode xdut.xcore.xlna.xmcas
+ switch_band0 xdut.xcore.xtank.xswitch0
+ switch_band1 xdut.xcore.xtank.xswitch1
+ switch_lowgain_p xdut.xcore.xatten.xswitchlgp
+ switch_lowgain_n xdut.xcore.xatten.xswitchlgn
+ switch_compensation xdut.xcore.xatten.xswitchcomp
+ )

* modes as name, band1, band0, lowgain and whether the -15 dBm margin runs
* stress_max_mode, stress_other_mode and stress_limit_mode count modes from 1
set stress_modes = (
+ high_2g1 0 0 0 1
+ high_1g9 0 1 0 0
+ high_1g8 1 1 0 1
+ high_spare 1 0 0 0
+ low_2g1 0 0 1 1
+ low_1g9 0 1 1 0
+ low_1g8 1 1 1 1
+ low_spare 1 0 1 0
+ )

* every run starts from the operating point with the pins already at their
* level, so the switch-bias nodes behind 50 kohm start settled, and the first
* 20 ns only let the match and the tanks ring up
set settled = 20n
set finish = 40n

* power search
* bisection between -30 and -10 dBm, so its first step is the -20 dBm run
set rating = 1.98
set power_low = -30
set power_high = -10
set bisections = 6

set stress_runs = ( )
set margin_runs = ( )
set margin_names = ( )
let limit_least = 1e3
let entry = 1
while entry <= $#stress_modes
  set mode_name = $stress_modes[$&entry]
  let field = entry + 1
  alterparam band1 = $stress_modes[$&field]
  let field = entry + 2
  alterparam band0 = $stress_modes[$&field]
  let field = entry + 3
  alterparam lowgain = $stress_modes[$&field]
  let field = entry + 4
  let margin_done = 1 - $stress_modes[$&field]

  * gain peak of the mode
  * the fixed tank mim is tuned for the extracted core, so the schematic peaks
  * 6 to 9 % above the band centre. every transient of the mode runs at this
  * peak, where the schematic's tank swings as the extracted one does at the
  * centre
  reset
  save v(outp) v(outn) v(mp) v(mn)
  ac lin 361 1.2e9 3.0e9
  let gain = db((v(outp) - v(outn))/(v(mp) - v(mn)))
  meas ac peak_frequency max_at gain > /dev/null
  let peak_ghz = peak_frequency/1e9
  echo "frequency_{$mode_name}_ghz = $&peak_ghz"
  set frequency = "$&peak_frequency"
  set ac_plot = $curplot
  setplot const
  destroy $ac_plot
  alterparam frequency = $frequency

  * bracket of the rating
  * low_done and high_done mark a bound that a run has tried
  let low = $power_low
  let high = $power_high
  let low_done = 0
  let high_done = 0
  let low_v = 0
  let high_v = 0
  let low_device = 0
  let high_device = 0

  * the steps after the bisection try a bound that no step has reached, then
  * the margin power where the bisection has not run it
  let step = 1
  while step <= $bisections + 3
    let power = (low + high)/2
    let wanted = 1
    if step = $bisections + 1
      let power = $power_low
      let wanted = 1 - low_done
    end
    if step = $bisections + 2
      let power = $power_high
      let wanted = 1 - high_done
    end
    if step = $bisections + 3
      let power = -15
      let wanted = 1 - margin_done
    end

    if wanted = 1
      let amplitude = sqrt(8*200*1e-3*10^(power/10))
      alterparam vamp = $&amplitude
      reset

      * reset drops the save list, so it is given again for every run
      save v(vdd)
      let device = 2
      while device <= $#devices
        set path = $devices[$&device]
        save @m.{$path}.msky130_fd_pr__nfet_01v8[vds] @m.{$path}.msky130_fd_pr__nfet_01v8[vgs] @m.{$path}.msky130_fd_pr__nfet_01v8[vbs]
        let device = device + 2
      end

      tran 10p $finish 0 10p
      set run_plot = $curplot
      set run_largest = 0
      set run_device = 0

      * the loop vector is not called device, because one left in a kept plot
      * would hide the const vector that the figures below count with
      let index = 2
      while index <= $#devices
        set path = $devices[$&index]
        let vds = @m.{$path}.msky130_fd_pr__nfet_01v8[vds]
        let vgs = @m.{$path}.msky130_fd_pr__nfet_01v8[vgs]
        let vgd = vgs - vds
        let pair = (abs(vds) + abs(vgs) + abs(abs(vds) - abs(vgs)))/2
        let largest = (pair + abs(vgd) + abs(pair - abs(vgd)))/2
        meas tran peak max largest from=$settled to=$finish > /dev/null
        if peak > $run_largest
          set run_largest = "$&peak"
          set run_device = "$&index"
        end
        let index = index + 2
      end
      setplot const

      set keep = 0
      if power = -20
        set stress_runs = ( $stress_runs $run_plot )
        set keep = 1
      end
      if power = -15
        if margin_done = 0
          set margin_runs = ( $margin_runs $run_plot )
          set margin_names = ( $margin_names $mode_name )
          let margin_done = 1
          set keep = 1
        end
      end
      if $keep = 0
        destroy $run_plot
      end

      if step <= $bisections + 2
        if $run_largest <= $rating
          let low = power
          let low_v = $run_largest
          let low_device = $run_device
          let low_done = 1
        else
          let high = power
          let high_v = $run_largest
          let high_device = $run_device
          let high_done = 1
        end
      end
    end
    let step = step + 1
  end

  * limit of the mode, interpolated in dB between the bracketing runs
  * bound is -1 where even the lowest power exceeds the rating and 1 where the
  * highest stays within it, and the limit is then that power
  if low_done = 0
    let limit = $power_low
    let bound = -1
    let limit_device = high_device
  else
    if high_done = 0
      let limit = $power_high
      let bound = 1
      let limit_device = low_device
    else
      let limit = low + (high - low)*($rating - low_v)/(high_v - low_v)
      let bound = 0
      let limit_device = high_device
    end
  end
  echo "stress_limit_{$mode_name}_dbm = $&limit"
  echo "stress_limit_{$mode_name}_bound = $&bound"
  if limit < limit_least
    let limit_least = limit
    let limit_mode = (entry + 4)/5
    let limit_least_device = limit_device/2
    let limit_bound = bound
  end
  let entry = entry + 5
end
echo "stress_limit_dbm = $&limit_least"
echo "stress_limit_mode = $&limit_mode"
echo "stress_limit_device = $&limit_least_device"
echo "stress_limit_bound = $&limit_bound"

* largest device voltage at -20 dBm
* an on switch whose gate sits within 0.1 V of the supply is also reported on
* its own, with its ripple about its mean, because its gate-channel voltage
* follows the supply itself
* every core device has its body at vss, so its gate lies at vgs - vbs
* meas echoes every result in the figure format, so its output is discarded
set stress_max = 0
set stress_other = 0
set on_switch_max = 0
set on_switch_ripple = 0
let device = 1
while device <= $#devices
  set name = $devices[$&device]
  let field = device + 1
  set path = $devices[$&field]
  set device_max = 0
  let run = 1
  while run <= $#stress_runs
    setplot $stress_runs[$&run]
    let vds = @m.{$path}.msky130_fd_pr__nfet_01v8[vds]
    let vgs = @m.{$path}.msky130_fd_pr__nfet_01v8[vgs]
    let gate = vgs - @m.{$path}.msky130_fd_pr__nfet_01v8[vbs]
    let vgd = vgs - vds
    let pair = (abs(vds) + abs(vgs) + abs(abs(vds) - abs(vgs)))/2
    let largest = (pair + abs(vgd) + abs(pair - abs(vgd)))/2
    meas tran peak max largest from=$settled to=$finish > /dev/null
    meas tran mean avg largest from=$settled to=$finish > /dev/null
    meas tran gate_mean avg gate from=$settled to=$finish > /dev/null
    meas tran supply avg v(vdd) from=$settled to=$finish > /dev/null

    if peak > $device_max
      set device_max = "$&peak"
    end
    if peak > $stress_max
      set stress_max = "$&peak"
      set stress_max_device = "$&device"
      set stress_max_mode = "$&run"
    end
    if gate_mean > supply - 0.1
      let ripple = peak - mean
      if peak > $on_switch_max
        set on_switch_max = "$&peak"
      end
      if ripple > $on_switch_ripple
        set on_switch_ripple = "$&ripple"
      end
    else
      if peak > $stress_other
        set stress_other = "$&peak"
        set stress_other_device = "$&device"
        set stress_other_mode = "$&run"
      end
    end
    setplot const
    let run = run + 1
  end
  echo "stress_{$name}_v = $device_max"
  let device = device + 2
end
let stress_max_device = ($stress_max_device + 1)/2
let stress_other_device = ($stress_other_device + 1)/2
echo "stress_max_v = $stress_max"
echo "stress_max_device = $&stress_max_device"
echo "stress_max_mode = $stress_max_mode"
echo "stress_other_max_v = $stress_other"
echo "stress_other_device = $&stress_other_device"
echo "stress_other_mode = $stress_other_mode"
echo "on_switch_max_v = $on_switch_max"
echo "on_switch_ripple_v = $on_switch_ripple"

* off switches at -15 dBm
* a device whose gate sits no higher than its source on average is an off
* switch, and its figure is the peak of its gate over the lower of drain and
* source. The low-gain shunt switches have their sources at vss, so an off one
* sits at a gate-source voltage of zero
set off_gate_max = -10
let device = 1
while device <= $#devices
  set name = $devices[$&device]
  let field = device + 1
  set path = $devices[$&field]
  let run = 1
  while run <= $#margin_runs
    set mode_name = $margin_names[$&run]
    setplot $margin_runs[$&run]
    let vds = @m.{$path}.msky130_fd_pr__nfet_01v8[vds]
    let vgs = @m.{$path}.msky130_fd_pr__nfet_01v8[vgs]
    let vgd = vgs - vds
    let over = (vgs + vgd + abs(vgs - vgd))/2
    meas tran gate_source avg vgs from=$settled to=$finish > /dev/null
    if gate_source < 0.1
      meas tran peak max over from=$settled to=$finish > /dev/null
      echo "off_{$name}_{$mode_name}_v = $&peak"
      if peak > $off_gate_max
        set off_gate_max = "$&peak"
      end
    end
    setplot const
    let run = run + 1
  end
  let device = device + 2
end
echo "off_gate_max_v = $off_gate_max"
.endc
.end
