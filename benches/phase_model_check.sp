phase model of VCO and dividers, fb frequency at three control voltages
* cells:
* osdi: vco_divider_phase


.param f0=7.68e9 vctrl0=0.6 kvco=500e6 kvco2=-150e6
.param vlow=0.35 vmid=0.6 vhigh=0.8
.param period_low={32/(f0 + kvco*(vlow - vctrl0) + kvco2*(vlow - vctrl0)**2)}
.param period_mid={32/(f0 + kvco*(vmid - vctrl0) + kvco2*(vmid - vctrl0)**2)}
.param period_high={32/(f0 + kvco*(vhigh - vctrl0) + kvco2*(vhigh - vctrl0)**2)}
.csparam period_low={period_low} period_mid={period_mid} period_high={period_high}

* SUPPLY
vdd vdd 0 {vdd}

* MODEL AT THREE CONTROL VOLTAGES
* A nonzero kvco2 exercises the quadratic term of the tuning curve.
.model band vco_divider_phase f0={f0} vctrl0={vctrl0} kvco={kvco} kvco2={kvco2}
vlow vc_low 0 {vlow}
vmid vc_mid 0 {vmid}
vhigh vc_high 0 {vhigh}
nlow vc_low fb_low vdd 0 band
nmid vc_mid fb_mid vdd 0 band
nhigh vc_high fb_high vdd 0 band

* PFD CLOCK PIN LOAD
* CLK pin of sg13g2_dfrbp_1, 2.8 fF in the kit's typical liberty
cload_low fb_low 0 2.8f
cload_mid fb_mid 0 2.8f
cload_high fb_high 0 2.8f

* TIMING REFERENCES
* Ramps at the expected fb period whose rising edges cross mid-rail with those of fb. The
* drift of fb against them needs only short time differences, which meas keeps to 7 digits.
vtime_low time_low 0 pulse(0 1 {period_low - 10p} 20p 20p {period_low/2 - 20p} {period_low})
vtime_mid time_mid 0 pulse(0 1 {period_mid - 10p} 20p 20p {period_mid/2 - 20p} {period_mid})
vtime_high time_high 0 pulse(0 1 {period_high - 10p} 20p 20p {period_high/2 - 20p} {period_high})

.option method=trap
.tran 10p 900n 0 80p

.control
run
let cycles = 200
foreach point low mid high
  let level_$point = v(fb_$point)/v(vdd)
  meas tran drift_start_$point trig v(time_$point) val=0.5 rise=1 targ level_$point val=0.5 rise=1 > /dev/null
  meas tran drift_end_$point trig v(time_$point) val=0.5 rise=201 targ level_$point val=0.5 rise=201 > /dev/null
end

let f_low = 1/(period_low + (drift_end_low - drift_start_low)/cycles)
let f_mid = 1/(period_mid + (drift_end_mid - drift_start_mid)/cycles)
let f_high = 1/(period_high + (drift_end_high - drift_start_high)/cycles)
let error_low = 1e6*(f_low*period_low - 1)
let error_mid = 1e6*(f_mid*period_mid - 1)
let error_high = 1e6*(f_high*period_high - 1)
let points = length(time)

echo "fb_frequency_low = $&f_low"
echo "fb_frequency_mid = $&f_mid"
echo "fb_frequency_high = $&f_high"
echo "fb_error_low_ppm = $&error_low"
echo "fb_error_mid_ppm = $&error_mid"
echo "fb_error_high_ppm = $&error_high"
echo "time_points = $&points"
.endc

.end
