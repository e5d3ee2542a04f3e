Charge pump output current against vctrl, bands, codes and hold clamp
* cells: charge_pump sg13g2_inv_1

.param code=3 band=0 hold_on=0
.param rate=0

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
vicp0 icp0 0 {(code-2*floor(code/2))*vdd}
vicp1 icp1 0 {floor(code/2)*vdd}
vhold hold 0 {hold_on*vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}

* PUMP WITH UP ON
* Under hold the PFD keeps up low, so up follows hold here.
vup_in up_in 0 {(1-hold_on)*vdd}
vupb_in upb_in 0 {hold_on*vdd}
ibias_up vdd ibias_up 50u
vctrl_up vctrl_up 0 0.6
xup up_in upb_in off on icp0 icp1 band0 band1 band2 rate hold vctrl_up vctrl_up ibias_up vdd 0 charge_pump

* PUMP WITH DOWN ON
ibias_dn vdd ibias_dn 50u
edn_follow dn_sense 0 vctrl_up 0 1
vmeas_dn dn_sense vctrl_dn 0
xdn off on on off icp0 icp1 band0 band1 band2 rate hold vctrl_dn vctrl_dn ibias_dn vdd 0 charge_pump

.control
* Vectors that must outlive an analysis are made in the const plot.
op
set result = $curplot
setplot const
let supply = {$result}.v(vdd)
let half = supply/2
let stop = supply + 1m

* CURRENTS AT MID-RAIL FOR EVERY CODE IN BAND 0
let code_up = vector(4)
let code_dn = vector(4)
let index = 0
while index < 4
  alterparam code = $&index
  reset
  alter vctrl_up dc = $&half
  op
  set result = $curplot
  setplot const
  let code_up[index] = {$result}.i(vctrl_up)*1e6
  let code_dn[index] = {$result}.i(vmeas_dn)*1e6
  let index = index + 1
end
let up0 = code_up[0]
let up1 = code_up[1]
let up2 = code_up[2]
let up3 = code_up[3]
let dn0 = code_dn[0]
let dn1 = code_dn[1]
let dn2 = code_dn[2]
let dn3 = code_dn[3]
echo "iup_code0_ua = $&up0"
echo "iup_code1_ua = $&up1"
echo "iup_code2_ua = $&up2"
echo "iup_code3_ua = $&up3"
echo "idn_code0_ua = $&dn0"
echo "idn_code1_ua = $&dn1"
echo "idn_code2_ua = $&dn2"
echo "idn_code3_ua = $&dn3"

* CURRENTS AT MID-RAIL FOR EVERY BAND AT CODE 1
let band_up = vector(8)
let band_dn = vector(8)
alterparam code = 1
let index = 0
while index < 8
  alterparam band = $&index
  reset
  alter vctrl_up dc = $&half
  op
  set result = $curplot
  setplot const
  let band_up[index] = {$result}.i(vctrl_up)*1e6
  let band_dn[index] = {$result}.i(vmeas_dn)*1e6
  let index = index + 1
end
let up_band0 = band_up[0]
let up_band1 = band_up[1]
let up_band2 = band_up[2]
let up_band3 = band_up[3]
let up_band4 = band_up[4]
let up_band5 = band_up[5]
let up_band6 = band_up[6]
let up_band7 = band_up[7]
let dn_band0 = band_dn[0]
let dn_band1 = band_dn[1]
let dn_band2 = band_dn[2]
let dn_band3 = band_dn[3]
let dn_band4 = band_dn[4]
let dn_band5 = band_dn[5]
let dn_band6 = band_dn[6]
let dn_band7 = band_dn[7]
echo "iup_band0_ua = $&up_band0"
echo "iup_band1_ua = $&up_band1"
echo "iup_band2_ua = $&up_band2"
echo "iup_band3_ua = $&up_band3"
echo "iup_band4_ua = $&up_band4"
echo "iup_band5_ua = $&up_band5"
echo "iup_band6_ua = $&up_band6"
echo "iup_band7_ua = $&up_band7"
echo "idn_band0_ua = $&dn_band0"
echo "idn_band1_ua = $&dn_band1"
echo "idn_band2_ua = $&dn_band2"
echo "idn_band3_ua = $&dn_band3"
echo "idn_band4_ua = $&dn_band4"
echo "idn_band5_ua = $&dn_band5"
echo "idn_band6_ua = $&dn_band6"
echo "idn_band7_ua = $&dn_band7"

* SWEEP AT THE LARGEST CURRENT, BAND 0 AND CODE 3
alterparam band = 0
alterparam code = 3
reset
dc vctrl_up 0 $&stop 2m
let sweep = v(vctrl_up)
let iup = i(vctrl_up)
let idn = i(vmeas_dn)

* COMPLIANCE
* Each point is judged by the worst of three errors: up and down current
* against their mid-rail values and the up/down mismatch.
let middle = floor(length(sweep)*half/stop)
let up_mid = iup[middle]
let dn_mid = idn[middle]
let up_error = abs(iup/up_mid - 1)
let dn_error = abs(idn/dn_mid - 1)
let mismatch = 2*abs(iup - idn)/(iup + idn + 1e-9)
let worst = (up_error + dn_error + abs(up_error - dn_error))/2
let worst = (worst + mismatch + abs(worst - mismatch))/2
let up_ua = up_mid*1e6
let dn_ua = dn_mid*1e6
echo "iup_ua = $&up_ua"
echo "idn_ua = $&dn_ua"
meas dc compliance_low_v when worst=0.05 from=0 to=$&half cross=last
meas dc compliance_high_v when worst=0.05 from=$&half cross=1
meas dc mismatch_max max mismatch from=0.35 to=0.8
let mismatch_pct_max = mismatch_max*100
echo "compliance_low_v = $&compliance_low_v"
echo "compliance_high_v = $&compliance_high_v"
echo "mismatch_pct_max = $&mismatch_pct_max"

* HOLD CLAMP
alterparam code = 1
alterparam hold_on = 1
reset
dc vctrl_up 0 $&stop 2m
meas dc hold_clamp_v when i(vctrl_up)=0
let hold_fraction = hold_clamp_v/supply
echo "hold_clamp_v = $&hold_clamp_v"
echo "hold_clamp_fraction = $&hold_fraction"
.endc
.end
