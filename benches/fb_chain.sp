Feedback chain from the last CML divider output to fb
* cells: cml_to_cmos tspc_div2 sg13g2_inv_1

.param freq=960e6
.param swing=0.3
.param edge=60p
.param period={1/freq}

* SUPPLIES
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
iref vdd ibias 50u

* CML SOURCE
* Thevenin form of a CML output, high at vdd and low at vdd-swing behind its 1 kOhm load.
vsrc_p src_p 0 pulse({vdd} {vdd-swing} 0 {edge} {edge} {period/2-edge} {period})
vsrc_n src_n 0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {period/2-edge} {period})
xrs_p src_p in_p 0 rppd w=1u l=3.6u b=0
xrs_n src_n in_n 0 rppd w=1u l=3.6u b=0

* CHAIN
xconv in_p in_n clk960 ibias vdd 0 cml_to_cmos
xdiv1 clk960 clk480 vdd 0 tspc_div2
xdiv2 clk480 fb vdd 0 tspc_div2

* PFD CLOCK PIN LOAD
cw_fb fb 0 5f
xfb_pin fb_b fb vdd_load 0 sg13g2_inv_1

.option method=trap
.control
* VCO span over 8 at the smallest swing, then the largest swing. The span is 6.8 to 8.6 GHz, wider
* than the VCO at every corner and crossing (6.91 GHz at ff with wcs passives, 8.52 GHz at ss with bcs).
let freqs = vector(4)
let freqs[0] = 960e6
let freqs[1] = 850e6
let freqs[2] = 1.075e9
let freqs[3] = 960e6
let swings = vector(4)
let swings[0] = 0.3
let swings[1] = 0.3
let swings[2] = 0.3
let swings[3] = 0.5
let total_points = 0
let index = 0
while index < 4
  let value = freqs[index]
  let level = swings[index]
  alterparam freq = $&value
  alterparam swing = $&level
  reset
  let stop = 24/value + 12e-9
  let step = 1/value/50
  tran 1p $&stop 0 $&step
  let half = v(vdd)[0]/2
  let diff = v(in_p) - v(in_n)
  meas tran t_in trig diff val=0 rise=10 targ diff val=0 rise=18
  meas tran t_fb trig v(fb) val=$&half rise=3 targ v(fb) val=$&half rise=5
  meas tran t_rise when v(clk960)=$&half rise=12
  meas tran t_fall when v(clk960)=$&half fall=1 td=$&t_rise
  meas tran t_next when v(clk960)=$&half rise=1 td=$&t_fall
  meas tran t_start when v(fb)=$&half rise=3
  meas tran t_stop when v(fb)=$&half rise=5
  meas tran i_avg avg i(vsupply) from=$&t_start to=$&t_stop
  let ratio = t_in/(4*t_fb)
  let duty = 100*(t_fall-t_rise)/(t_next-t_rise)
  let current = -1e6*i_avg
  let mhz = value/1e6
  echo "f_in_mhz_$&index = $&mhz"
  echo "swing_v_$&index = $&level"
  echo "division_$&index = $&ratio"
  echo "duty_pct_$&index = $&duty"
  echo "supply_ua_$&index = $&current"
  let total_points = total_points + length(time)
  let index = index + 1
end
echo "time_points = $&total_points"
.endc
.end
