PFD up and dn pulse widths against phase error at 240 MHz
* cells: pfd sg13g2_inv_1

.param offset=0
.param period={1/240e6}
.param edge=40p

* CLOCKS
* A positive offset delays fb, so ref leads and up is the wider pulse.
vref_src ref_src 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
vfb_src fb_src 0 pulse({vdd} 0 {1n+offset} {edge} {edge} {period/2-edge} {period})
vclock vdd_clock 0 {vdd}
xref_drv ref ref_src vdd_clock 0 sg13g2_inv_1
xfb_drv fb fb_src vdd_clock 0 sg13g2_inv_1

* PFD
vsupply vdd 0 {vdd}
xpfd ref fb 0 up upb dn dnb vdd 0 pfd

* PUMP SWITCH LOAD
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.option method=trap
.control
* The zero-offset case runs last, so that its skew and current are still in the current plot.
let offsets = vector(4)
let offsets[0] = 50p
let offsets[1] = -50p
let offsets[2] = 200p
let offsets[3] = 0
let up_ps = vector(4)
let dn_ps = vector(4)
let total_points = 0
let index = 0
while index < 4
  let value = offsets[index]
  alterparam offset = $&value
  reset
  tran 1p 18n 0 20p
  let half = v(vdd)[0]/2
  meas tran up_width trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
  meas tran dn_width trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
  let up_ps[index] = 1e12*up_width
  let dn_ps[index] = 1e12*dn_width
  if index = 3
    meas tran lag_on trig v(upb) val=$&half fall=3 targ v(up) val=$&half rise=3
    meas tran lag_off trig v(upb) val=$&half rise=3 targ v(up) val=$&half fall=3
    let skew_on = 1e12*lag_on
    let skew_off = 1e12*lag_off
    meas tran ref_to_up trig v(ref) val=$&half rise=3 targ v(up) val=$&half rise=3
    let delay_ps = 1e12*ref_to_up
    meas tran i_avg avg i(vsupply) from=5n to=17.5n
    let current = -1e6*i_avg
  end
  let total_points = total_points + length(time)
  let index = index + 1
end

let up_value = up_ps[3]
let dn_value = dn_ps[3]
echo "up_ps_zero = $&up_value"
echo "dn_ps_zero = $&dn_value"
let up_value = up_ps[0]
let dn_value = dn_ps[0]
echo "up_ps_lead50 = $&up_value"
echo "dn_ps_lead50 = $&dn_value"
let up_value = up_ps[1]
let dn_value = dn_ps[1]
echo "up_ps_lag50 = $&up_value"
echo "dn_ps_lag50 = $&dn_value"
let up_value = up_ps[2]
let dn_value = dn_ps[2]
echo "up_ps_lead200 = $&up_value"
echo "dn_ps_lead200 = $&dn_value"
echo "q_to_qn_skew_on_ps = $&skew_on"
echo "q_to_qn_skew_off_ps = $&skew_off"
echo "up_delay_ps = $&delay_ps"
echo "supply_ua_zero = $&current"
echo "time_points = $&total_points"
.endc
.end
