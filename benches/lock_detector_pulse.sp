Lock detector threshold on lone up and dn pulses and on PFD phase error, and clear
* cells: lock_detector pfd sg13g2_inv_1

.param up_start=4n
.param up_width=300p
.param dn_start=1
.param dn_width=300p
.param clear_again=1
.param offset=0
.param clock_start=1
.param edge=40p
.param period={1/240e6}
* full=1 runs every case. The model bench reads only the lone-pulse threshold and sets 0, which
* leaves out the fixed widths, the PFD's phase error and clear.
.param full=1
.csparam full_run={full}

* SUPPLIES
vsupply vdd 0 {vdd}
vloop vdd_loop 0 {vdd}
vdrive vdd_drive 0 {vdd}

* CLEAR
* Every source is inverted by its kit driver, so every source idles high.
vclear_src clear_src 0 pwl(0 0 2n 0 {2n+edge} {vdd} {clear_again} {vdd} {clear_again+edge} 0
+ {clear_again+1n} 0 {clear_again+1n+edge} {vdd})
xclear_drv clear clear_src vdd_drive 0 sg13g2_inv_1

* LONE PULSES
vup_src up_src 0 pulse({vdd} 0 {up_start} {edge} {edge} {up_width-edge} 1)
vdn_src dn_src 0 pulse({vdd} 0 {dn_start} {edge} {edge} {dn_width-edge} 1)
xup_drv up up_src vdd_drive 0 sg13g2_inv_1
xdn_drv dn dn_src vdd_drive 0 sg13g2_inv_1
xdet up dn clear wide vdd 0 lock_detector
xsync wide_b wide vdd_drive 0 sg13g2_inv_1

* PFD PULSES
* A positive offset delays fb behind ref. The clocks stay idle until clock_start is set.
vref_src ref_src 0 pulse({vdd} 0 {clock_start} {edge} {edge} {period/2-edge} {period})
vfb_src fb_src 0 pulse({vdd} 0 {clock_start+offset} {edge} {edge} {period/2-edge} {period})
xref_drv ref ref_src vdd_drive 0 sg13g2_inv_1
xfb_drv fb fb_src vdd_drive 0 sg13g2_inv_1
xpfd ref fb 0 pfd_up pfd_upb pfd_dn pfd_dnb vdd_loop 0 pfd
cup pfd_up 0 10f
cupb pfd_upb 0 10f
cdn pfd_dn 0 10f
cdnb pfd_dnb 0 10f
xdet_loop pfd_up pfd_dn clear wide_loop vdd_loop 0 lock_detector
xsync_loop wide_loop_b wide_loop vdd_drive 0 sg13g2_inv_1

.option method=trap
.control
* Vectors made before the first transient live in the constants plot and outlast every run.
let widths = vector(4)
let widths[0] = 150p
let widths[1] = 250p
let widths[2] = 350p
let widths[3] = 450p
let up_flags = vector(4)
let dn_flags = vector(4)
let low = 150p
let high = 450p
let middle = 0
let step = 0
let half = 0
let flagged_ps = 0
let passed_ps = 0
let threshold_ps = 0
let loop_flag_zero = 0
let phase_threshold_ps = 0
let set_before_clear = 0
let set_after_clear = 0
let idle_ua = 0
let total_points = 0

* LONE PULSES ON UP, THEN ON DN
let index = 0
if full_run = 0
  let index = 8
end
while index < 8
  let value = widths[index % 4]
  if index < 4
    alterparam up_start = 4n
    alterparam dn_start = 1
    alterparam up_width = $&value
  else
    alterparam up_start = 1
    alterparam dn_start = 4n
    alterparam dn_width = $&value
  end
  reset
  tran 1p 8n 0 20p
  let total_points = total_points + length(time)
  meas tran wide_end find v(wide) at=7.9n
  let raised = wide_end gt v(vdd)[0]/2
  if index < 4
    let up_flags[index] = raised
  else
    let dn_flags[index - 4] = raised
  end
  let index = index + 1
end

* LONE-PULSE THRESHOLD ON UP
alterparam up_start = 4n
alterparam dn_start = 1
while step < 6
  let middle = (low + high)/2
  alterparam up_width = $&middle
  reset
  tran 1p 8n 0 20p
  let total_points = total_points + length(time)
  meas tran wide_end find v(wide) at=7.9n
  if wide_end gt v(vdd)[0]/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alterparam up_width = $&high
reset
tran 1p 8n 0 20p
let total_points = total_points + length(time)
let half = v(vdd)[0]/2
meas tran flagged_width trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
let flagged_ps = 1e12*flagged_width
alterparam up_width = $&low
reset
tran 1p 8n 0 20p
let total_points = total_points + length(time)
meas tran passed_width trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
let passed_ps = 1e12*passed_width
let threshold_ps = (flagged_ps + passed_ps)/2

if full_run
  * PHASE-ERROR THRESHOLD WITH THE PFD DRIVING
  alterparam up_start = 1
  alterparam clock_start = 1n
  alterparam offset = 0
  reset
  tran 1p 12n 0 20p
  let total_points = total_points + length(time)
  meas tran wide_loop_end find v(wide_loop) at=11.9n
  let loop_flag_zero = wide_loop_end gt v(vdd)[0]/2
  let low = 150p
  let high = 550p
  let step = 0
  while step < 6
    let middle = (low + high)/2
    alterparam offset = $&middle
    reset
    tran 1p 12n 0 20p
    let total_points = total_points + length(time)
    meas tran wide_loop_end find v(wide_loop) at=11.9n
    if wide_loop_end gt v(vdd)[0]/2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let phase_threshold_ps = 1e12*(low + high)/2

  * CLEAR AFTER A WIDE PULSE
  alterparam clock_start = 1
  alterparam offset = 0
  alterparam up_start = 4n
  alterparam up_width = 450p
  alterparam clear_again = 6n
  reset
  tran 1p 9n 0 20p
  let total_points = total_points + length(time)
  meas tran wide_before find v(wide) at=5.9n
  meas tran wide_after find v(wide) at=8.9n
  let set_before_clear = wide_before gt v(vdd)[0]/2
  let set_after_clear = wide_after gt v(vdd)[0]/2
  meas tran i_avg avg i(vsupply) from=2.5n to=3.9n
  let idle_ua = -1e6*i_avg
end

echo "threshold_ps = $&threshold_ps"
echo "time_points = $&total_points"
if full_run
  let up150 = up_flags[0]
  let up250 = up_flags[1]
  let up350 = up_flags[2]
  let up450 = up_flags[3]
  let dn150 = dn_flags[0]
  let dn250 = dn_flags[1]
  let dn350 = dn_flags[2]
  let dn450 = dn_flags[3]
  echo "wide_up_150ps = $&up150"
  echo "wide_up_250ps = $&up250"
  echo "wide_up_350ps = $&up350"
  echo "wide_up_450ps = $&up450"
  echo "wide_dn_150ps = $&dn150"
  echo "wide_dn_250ps = $&dn250"
  echo "wide_dn_350ps = $&dn350"
  echo "wide_dn_450ps = $&dn450"
  echo "wide_pfd_zero_error = $&loop_flag_zero"
  echo "phase_threshold_ps = $&phase_threshold_ps"
  echo "wide_before_clear = $&set_before_clear"
  echo "wide_after_clear = $&set_after_clear"
  echo "idle_supply_ua = $&idle_ua"
end
.endc
.end
