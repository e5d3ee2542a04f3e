loop settling with transistor PFD, pump and filter around the VCO and divider phase model
* cells: pfd charge_pump loop_filter sg13g2_dfrbp_1 sg13g2_nand2_1 sg13g2_inv_1
* osdi: vco_divider_phase


.param tref={1/240e6} cycles=256
.param lag=100p
.param vpreset=0.6
.csparam tref={tref} cycles={cycles}

* SUPPLY AND CONTROLS
* Pump code 1 (200 uA), hold low.
vdd vdd 0 {vdd}
iref vdd ibias 50u
vcode1 icp1 0 0
vhold hold 0 0

* REFERENCE
* The source is a copy of the phase model with kvco = 0, an exact 240 MHz clock whose edges
* get the same fine time steps as fb. Its falling edge makes ref rise, lag ahead of each
* rising fb edge at tref/4 + k*tref, where 30 ps is the driver's delay at tt.
.param dinv=30p
.model reference vco_divider_phase f0=7.68e9 kvco=0 cvar=0 phase0={6.2831853*(0.25 + (lag + dinv)/tref)}
nsource vdd ref_in vdd 0 reference
xdriver ref ref_in vdd 0 sg13g2_inv_1

* LOOP
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vdd icp1 hold vctrl ibias vdd 0 charge_pump
xlf vctrl 0 loop_filter
cw_vctrl vctrl 0 15f  ; wire estimate, pump to filter and varactors, 150 um

* VCO AND DIVIDERS
* phase0 starts fb low, a quarter cycle before its first rising edge.
.model band vco_divider_phase f0=7.68e9 vctrl0=0.6 kvco=500e6 kvco2=0 cvar=0.3p phase0=-1.5707963
nvco vctrl fb vdd 0 band
cw_fb fb 0 10f  ; wire estimate, fb to PFD and counter, 100 um

.ic v(vctrl)={vpreset} v(xlf.vz)={vpreset}

* Keep reltol at 1e-4 and xmu at 0.45. At the default reltol the pump's charge per cycle is
* integrated only to about 1 %, which moves the locked phase error by 4 ps with the step size.
* Undamped trap (xmu 0.5) rings on the stiff clock nodes and kicks vz by about 1 fC now and
* then, which shows as 1 ps steps in the phase error long after lock.
.option method=trap reltol=1e-4 xmu=0.45
.tran 10p {cycles*tref} 0 80p

.control
run

* PHASE ERROR AT THE PFD, ONE VALUE A CYCLE
* Each error is one trig/targ difference, because meas keeps an absolute time to 7 digits only.
let ref_level = v(ref)/v(vdd)
let fb_level = v(fb)/v(vdd)
let count = cycles - 1
let errors = vector(count)
let k = 0
while k < count
  let index = k + 1
  meas tran lag trig ref_level val=0.5 rise=$&index targ fb_level val=0.5 rise=$&index > /dev/null
  let errors[k] = 1e12*lag
  let k = k + 1
end

* SETTLING
* Settled means every later cycle stays within 1 ps of the final phase error.
let final = errors[count - 1]
let settled = 0
let k = 0
while k < count
  if abs(errors[k] - final) > 1
    let settled = k + 1
  end
  let k = k + 1
end

* LAST 64 CYCLES
* The drift of fb against the exact reference gives its frequency error.
let first = count - 64
let drift = 1e-12*(final - errors[first - 1])
let frequency_error = 1e6*(tref/(tref + drift/64) - 1)
meas tran window_start when fb_level=0.5 rise=$&first > /dev/null
meas tran window_end when fb_level=0.5 rise=$&count > /dev/null
meas tran vctrl_final avg v(vctrl) from=window_start to=window_end > /dev/null

let start = errors[0]
let points = length(time)
echo "phase_error_start_ps = $&start"
echo "phase_error_final_ps = $&final"
echo "settle_cycles = $&settled"
echo "settle_frequency_error_ppm = $&frequency_error"
echo "vctrl_final = $&vctrl_final"
echo "time_points = $&points"
.endc

.end
