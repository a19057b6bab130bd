rasband stress: device voltages at -20 dBm and off-switch margins at -15 dBm, a design bench run with --schematic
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
+ switch_lowgain xdut.xcore.xatten.xswitchlg
+ switch_compensation xdut.xcore.xatten.xswitchcomp
+ )

* modes as name, band1, band0, lowgain and input frequency
* stress_max_mode and stress_other_mode count entries of stress_modes from 1
set stress_modes = (
+ high_2g1 0 0 0 2.1e9
+ high_1g9 0 1 0 1.9e9
+ high_1g8 1 1 0 1.8e9
+ high_spare 1 0 0 1.97e9
+ low_2g1 0 0 1 2.1e9
+ low_1g9 0 1 1 1.9e9
+ low_1g8 1 1 1 1.8e9
+ low_spare 1 0 1 1.97e9
+ )
set margin_modes = (
+ high_2g1 0 0 0 2.1e9
+ low_2g1 0 0 1 2.1e9
+ high_1g8 1 1 0 1.8e9
+ low_1g8 1 1 1 1.8e9
+ )

* every run starts from the operating point with the pins already at their
* level, so the switch-bias nodes behind 50 kohm start settled, and the first
* 20 ns only let the match and the tanks ring up
set settled = 20n
set finish = 40n

* transients
set stress_runs = ( )
set margin_runs = ( )
foreach power -20 -15
  if $power = -20
    set modes = ( $stress_modes )
  else
    set modes = ( $margin_modes )
  end
  let amplitude = sqrt(8*200*1e-3*10^($power/10))
  set amplitude = "$&amplitude"
  let entry = 1
  while entry <= $#modes
    let field = entry + 1
    alterparam band1 = $modes[$&field]
    let field = entry + 2
    alterparam band0 = $modes[$&field]
    let field = entry + 3
    alterparam lowgain = $modes[$&field]
    let field = entry + 4
    alterparam frequency = $modes[$&field]
    alterparam vamp = $amplitude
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
    if $power = -20
      set stress_runs = ( $stress_runs $curplot )
    else
      set margin_runs = ( $margin_runs $curplot )
    end
    setplot const
    let entry = entry + 5
  end
end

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
* a device whose gate sits below its channel on average is an off switch, and
* its figure is the peak of its gate over the lower of drain and source
set off_gate_max = -10
let device = 1
while device <= $#devices
  set name = $devices[$&device]
  let field = device + 1
  set path = $devices[$&field]
  let run = 1
  while run <= $#margin_runs
    let mode = 5*(run - 1) + 1
    set mode_name = $margin_modes[$&mode]
    setplot $margin_runs[$&run]
    let vds = @m.{$path}.msky130_fd_pr__nfet_01v8[vds]
    let vgs = @m.{$path}.msky130_fd_pr__nfet_01v8[vgs]
    let vgd = vgs - vds
    let over = (vgs + vgd + abs(vgs - vgd))/2
    meas tran gate_source avg vgs from=$settled to=$finish > /dev/null
    if gate_source < 0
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
