Duty detector comparator: flip point of one decision, by bisection on the held averaging nodes
* cells: duty_detector sg13g2_nor2_1 sg13g2_inv_1
* Run with mismatch samples (signoff sim ... comparator_offset --samples 40) for the offset's spread.

.param common={vdd - 0.25}
.param span=0.1
.param bisections=10
.csparam common_level={common}
.csparam threshold_span={span}
.csparam bisection_count={bisections}
.csparam vsupply={vdd}

* SUPPLY AND INPUTS
* Both inputs sit at the divider outputs' mean, so the filters carry no signal of their own.
vsupply vdd 0 {vdd}
vin_p in_p 0 {common}
vin_n in_n 0 {common}

* CLOCK AND SWAP
* The clock input idles high, so the comparator stays precharged until it rises once at 0.3 ns.
vclk_src clk_src 0 pulse({vdd} 0 0.3n 100p 100p 3n 10n)
xclk_drv clk clk_src vdd 0 sg13g2_inv_1
vswap_src swap_src 0 {vdd}
xswap_drv swap swap_src vdd 0 sg13g2_inv_1

* DEVICE AND LOGIC LOAD
xdd in_p in_n swap clk out vdd 0 duty_detector
xload out_load out vdd 0 sg13g2_inv_1

* HOLDING SWITCHES
* 1 kOhm from ideal sources holds the averaging nodes and leaves the kickback to their capacitors.
vforce_a force_a 0 {common}
vforce_b force_b 0 {common}
rforce_a xdd.average_a force_a 1k
rforce_b xdd.average_b force_b 1k

.option method=trap

.control
let vs = vsupply
let low = -threshold_span
let high = threshold_span
let input_low = 0
let input_high = 0
let step = 0
while step < bisection_count
  let try = (low + high)/2
  let a = common_level + try/2
  let b = common_level - try/2
  alter vforce_a dc = $&a
  alter vforce_b dc = $&b
  * The comparator takes about 1.1 ns at slow for 4 mV; a decision in the detector has 8.3 ns.
  tran 5p 2.5n 0 20p
  let held = v(xdd.average_a) - v(xdd.average_b)
  meas tran held_at find held at=0.25n
  meas tran decision find v(out) at=2.4n
  if decision > vs/2
    let high = try
    let input_high = held_at
  else
    let low = try
    let input_low = held_at
  end
  set low_s = "$&low"
  set high_s = "$&high"
  set input_low_s = "$&input_low"
  set input_high_s = "$&input_high"
  destroy all
  let low = $low_s
  let high = $high_s
  let input_low = $input_low_s
  let input_high = $input_high_s
  let step = step + 1
end

* REPORT
* The flip point is the mean of the last held differences on either side; a side never tried leaves
* the search at the end of the span, and found is 0.
let found = (input_low ne 0)*(input_high ne 0)
let offset_mv = 1000*(input_low + input_high)/2
let resolution_mv = 1000*(high - low)
echo "offset_mv = $&offset_mv"
echo "found = $&found"
echo "resolution_mv = $&resolution_mv"
.endc
.end
