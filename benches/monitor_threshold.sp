Vctrl monitor thresholds on a slow vctrl ramp with a 120 MHz clock
* cells: vctrl_monitor sg13g2_nand2_1 sg13g2_inv_1

.param period=8.333n
.param edge=100p
.csparam vsupply={vdd}
.csparam clock_period={period}

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclk_src clk_src 0 pulse(0 {vdd} 5n {edge} {edge} {period/2-edge} {period})
xclk_drv clk clk_src vdd 0 sg13g2_inv_1

* VCTRL
* The control block writes each ramp into this source, always as four points. An alter must follow
* the reset, which would undo it.
vctrl_src vctrl_src 0 pwl(0 0 1n 0 2n 0 3n 0)
rctrl vctrl_src vctrl 100

* DEVICE AND LOGIC LOAD
xmon vctrl clk high low vdd 0 vctrl_monitor
xload_high high_load high vdd 0 sg13g2_inv_1
xload_low low_load low vdd 0 sg13g2_inv_1

* The default reltol let the run stop with a time step too small on clk at a decision in the high ramp
* (ff, 1.26 V, -40 C, wcs passives).
.option method=trap reltol=1e-4
.control
let vs = vsupply
let half = vs/2
let period = clock_period
let points = 0

* RAMPS
* Each threshold is read on a slope of 0.07 vdd in 3 us (0.028 mV/ns at 1.2 V), so the 50 ns lag
* of the monitor input costs under 2 mV. That slope is only run near the threshold. A coarse run first
* ramps 20 times faster up through the window and down again, and the mean of the two readings
* cancels the lag. The comparators' kickback gives them a few mV of hysteresis, which the mean does
* not cancel (3.4 mV for the high flag at tt), so the fine ramp spans 6 mV either side of the
* estimate. It starts 250 ns ahead of the lower end, by which time the lag and the kickback on the
* input have settled. Its clock edges meet the same vctrl values as on one ramp over the whole window
* from 0.30 or 0.63 vdd (100 ns and 3.4 us after the start), so the reading is that ramp's.
let slope = 0.07*vs/3u
let fast = 20*slope
let lead = 250n
let margin = 6m
let start = 40n
let window = 0.07*vs
let reach = 40m

let result_low = 0
let result_high = 0
let found = 0
let side = 0
while side < 2
  if side = 0
    let base = 0.30*vs
    let origin = 100n
  else
    let base = 0.63*vs
    let origin = 3.4u
  end

  * COARSE RUN
  let bottom = base - reach
  let top = base + window + reach
  let t_top = start + (top - bottom)/fast
  let t_end = 2*t_top - start
  reset
  alter @vctrl_src[pwl] = [ 0 $&bottom $&start $&bottom $&t_top $&top $&t_end $&bottom ]
  tran 20p $&t_end 0 160p
  let points = points + length(time)
  if side = 0
    meas tran t_up when v(low)=$&half fall=1 from=$&start
    meas tran t_down when v(low)=$&half rise=1 from=$&t_up
  else
    meas tran t_up when v(high)=$&half rise=1 from=$&start
    meas tran t_down when v(high)=$&half fall=1 from=$&t_up
  end
  meas tran v_up find v(vctrl) at=t_up
  meas tran v_down find v(vctrl) at=t_down
  let estimate = (v_up + v_down)/2
  set estimate_s = "$&estimate"
  destroy all

  * FINE RUN
  let cross = start + lead + margin/slope
  let shift = period*floor((origin + ($estimate_s - base)/slope - cross)/period + 0.5)
  let t_ramp_end = cross + margin/slope
  let v_start = base + slope*(start + shift - origin)
  let v_end = base + slope*(t_ramp_end + shift - origin)
  let t_after = t_ramp_end + 1n
  reset
  alter @vctrl_src[pwl] = [ 0 $&v_start $&start $&v_start $&t_ramp_end $&v_end $&t_after $&v_end ]
  tran 20p $&t_ramp_end 0 160p
  let points = points + length(time)
  if side = 0
    meas tran t_flag when v(low)=$&half fall=last
  else
    meas tran t_flag when v(high)=$&half rise=last
  end
  meas tran threshold find v(vctrl) at=t_flag
  * A flag early in the fine ramp, or at its end where vctrl stops, comes from an estimate off by more
  * than the margin.
  let inside = (t_flag ge start + lead - 20n) * (t_flag le t_ramp_end - 20n)
  set threshold_s = "$&threshold"
  set inside_s = "$&inside"
  destroy all
  if $inside_s
    if side = 0
      let result_low = $threshold_s
    else
      let result_high = $threshold_s
    end
    let found = found + 1
  else
    echo "monitor_threshold: flag $&side changed outside its fine ramp, at $threshold_s V"
  end
  let side = side + 1
end

if found = 2
  let high_fraction = result_high/vs
  let low_fraction = result_low/vs
  echo "threshold_high_v = $&result_high"
  echo "threshold_low_v = $&result_low"
  echo "threshold_high_fraction = $&high_fraction"
  echo "threshold_low_fraction = $&low_fraction"
end
echo "time_points = $&points"
.endc
.end
