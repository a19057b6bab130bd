rasband levels: control pin input levels, each pin swept from 0 to vdd with the others at 0
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save v(outp) v(outn) v(mp) v(mn) v(band0) v(band1) v(lowgain)
+ i(vband0) i(vband1) i(vlowgain)

* grid of 0.05 vdd, then three bisections of each crossing
let count = 21
let bisections = 3
let level = vector(count)/(count - 1)
let middle = (count - 1)/2
let vdd_v = @vsupply[dc]

* pin loads with every pin driven to vdd
* the inputs are resistive, so the ratio of pin to source taken here turns
* every source level into the level at the pin
let band0_ratio = 0
let band1_ratio = 0
let lowgain_ratio = 0
alter vlowgain dc = $&vdd_v
alter vband0 dc = $&vdd_v
alter vband1 dc = $&vdd_v
op
let band0_current_ua = -i(vband0)*1e6
let band1_current_ua = -i(vband1)*1e6
let lowgain_current_ua = -i(vlowgain)*1e6
let band0_ratio = v(band0)/vdd_v
let band1_ratio = v(band1)/vdd_v
let lowgain_ratio = v(lowgain)/vdd_v
echo "band0_current_ua = $&band0_current_ua"
echo "band1_current_ua = $&band1_current_ua"
echo "lowgain_current_ua = $&lowgain_current_ua"
destroy $curplot

* frequency sweep
let f_start = 1.5e9
let f_step = 10e6
let f_points = 111
let f_stop = f_start + (f_points - 1)*f_step

* the pin sources are altered rather than the fixture's parameters, because a
* reset reloads the kit's models and triples the run time
foreach pin lowgain band0 band1
  strcmp is_band $pin lowgain
  let pin_ratio = {$pin}_ratio
  let curve = vector(count)*0
  let value = 0
  let edge_hits = 0
  let low_ok = 0
  let high_ok = 0

  let k = 0
  while k < count + 2*bisections

    * settling criterion
    * lowgain must be within 0.1 dB of the mode's gain at 2.1 GHz, a band pin
    * within 0.5 % of the mode's peak frequency, the modes being the pin at 0
    * and at vdd
    if k = count
      let first = curve[0]
      let last = curve[count - 1]
      if $is_band = 0
        let tolerance_off = 0.1
        let tolerance_on = 0.1
      else
        let tolerance_off = 0.005*first
        let tolerance_on = 0.005*last
      end
      let off_error = abs(curve - first)
      let on_error = abs(curve - last)

      * departure from the pin-at-0 mode
      let leave = -1
      let returns = 0
      let index = 1
      while index < count
        if off_error[index] > tolerance_off
          if leave < 0
            let leave = index
          end
        else
          if leave > 0
            let returns = returns + 1
          end
        end
        let index = index + 1
      end

      * arrival in the pin-at-vdd mode
      let arrive = -1
      let early = 0
      let index = count - 2
      while index >= 0
        if on_error[index] > tolerance_on
          if arrive < 0
            let arrive = index
          end
        else
          if arrive >= 0
            let early = early + 1
          end
        end
        let index = index - 1
      end

      * a criterion that is never met, or met again after it was left, has
      * no single level and is not bisected
      if leave > 0
        if returns = 0
          let low_ok = 1
          let low_in = level[leave - 1]
          let low_out = level[leave]
          let low_in_error = off_error[leave - 1]
          let low_out_error = off_error[leave]
        end
      end
      if arrive >= 0
        if early = 0
          let high_ok = 1
          let high_out = level[arrive]
          let high_in = level[arrive + 1]
          let high_out_error = on_error[arrive]
          let high_in_error = on_error[arrive + 1]
        end
      end
    end

    * level of this run
    let measure = 1
    if k < count
      let fraction = level[k]
    else
      if k < count + bisections
        let measure = low_ok
        if low_ok
          let fraction = (low_in + low_out)/2
        end
      else
        let measure = high_ok
        if high_ok
          let fraction = (high_in + high_out)/2
        end
      end
    end

    * lowgain follows the gain at 2.1 GHz, a band pin the frequency of the gain
    * peak, which is placed between sweep points by a parabola through the
    * highest point and its two neighbours
    if measure
      let pin_v = vdd_v*fraction
      alter vlowgain dc = 0
      alter vband0 dc = 0
      alter vband1 dc = 0
      alter v$pin dc = $&pin_v
      ac lin $&f_points $&f_start $&f_stop
      let gain = db((v(outp) - v(outn)) / (v(mp) - v(mn)))
      if $is_band = 0
        meas ac gain_2g1 find gain at=2.1e9 > /dev/null
        let value = gain_2g1
      else
        meas ac f_top max_at gain > /dev/null
        let top = floor((f_top - f_start)/f_step + 0.5)
        if top > 0 and top < f_points - 1
          let below = gain[top - 1]
          let above = gain[top + 1]
          let bend = below - 2*gain[top] + above
          let value = (f_top + 0.5*f_step*(below - above)/bend)/1e9
        else
          let value = f_top/1e9
          let edge_hits = edge_hits + 1
        end
      end
      destroy $curplot
    end

    * record or bisect
    if k < count
      let curve[k] = value
    else
      if measure
        if k < count + bisections
          let error = abs(value - first)
          if error > tolerance_off
            let low_out = fraction
            let low_out_error = error
          else
            let low_in = fraction
            let low_in_error = error
          end
        else
          let error = abs(value - last)
          if error > tolerance_on
            let high_out = fraction
            let high_out_error = error
          else
            let high_in = fraction
            let high_in_error = error
          end
        end
      end
    end
    let k = k + 1
  end

  * steps against the transition, on the grid between the two settled bands
  * drift inside a band is bounded by its tolerance and is not counted, and a
  * step back of less than a tenth of the tolerance counts as monotonic
  let direction = 1
  if last < first
    let direction = -1
  end
  let span_start = 0
  if leave > 0
    let span_start = leave - 1
  end
  let span_end = count - 1
  if arrive >= 0
    let span_end = arrive + 1
  end
  let reversal = 0
  let index = span_start
  while index < span_end
    let against = -direction*(curve[index + 1] - curve[index])
    if against > reversal
      let reversal = against
    end
    let index = index + 1
  end
  let monotonic = 1
  if reversal > tolerance_off/10
    let monotonic = 0
  end
  if edge_hits > 0
    let monotonic = 0
  end
  echo "{$pin}_monotonic = $&monotonic"
  if $is_band = 0
    echo "{$pin}_reversal_db = $&reversal"
  else
    let reversal_pct = 100*reversal/first
    echo "{$pin}_reversal_pct = $&reversal_pct"
  end

  * levels at the pin in volts, interpolated across the last bracket
  if low_ok and edge_hits = 0
    let share = (tolerance_off - low_in_error)/(low_out_error - low_in_error)
    let low_max_v = pin_ratio*vdd_v*(low_in + share*(low_out - low_in))
    echo "{$pin}_low_max_v = $&low_max_v"
  else
    echo "{$pin}_low_max_unresolved = 1"
  end
  if high_ok and edge_hits = 0
    let share = (high_out_error - tolerance_on)/(high_out_error - high_in_error)
    let high_min_v = pin_ratio*vdd_v*(high_out + share*(high_in - high_out))
    echo "{$pin}_high_min_v = $&high_min_v"
  else
    echo "{$pin}_high_min_unresolved = 1"
  end

  * a mode that moves by its tolerance over the grid step next to its rail is
  * not flat there, so its level depends on how hard the pin is driven
  let settled_at_0 = 1
  if leave = 1
    let settled_at_0 = 0
  end
  let settled_at_vdd = 1
  if arrive = count - 2
    let settled_at_vdd = 0
  end
  echo "{$pin}_settled_at_0 = $&settled_at_0"
  echo "{$pin}_settled_at_vdd = $&settled_at_vdd"

  * mode figures
  if $is_band = 0
    let gain_mid = curve[middle]
    let between = 0
    if gain_mid < first and gain_mid > last
      let between = 1
    end

    * every grid level within the modes, widened by the settling tolerance
    let outside = 0
    let index = 0
    while index < count
      if curve[index] > first + tolerance_off or curve[index] < last - tolerance_on
        let outside = outside + 1
      end
      let index = index + 1
    end
    let every_between = 0
    if outside = 0
      let every_between = 1
    end
    echo "gain_high_lowgain_db = $&first"
    echo "gain_mid_lowgain_db = $&gain_mid"
    echo "gain_low_lowgain_db = $&last"
    echo "gain_mid_between = $&between"
    echo "gain_every_between = $&every_between"
  else
    let peak_mid = curve[middle]
    echo "{$pin}_peak_off_ghz = $&first"
    echo "{$pin}_peak_mid_ghz = $&peak_mid"
    echo "{$pin}_peak_on_ghz = $&last"
  end
end
.endc
.end
