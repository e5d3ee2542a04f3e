pump currents with the bias block, hold clamp, loop filter and vctrl loads at one corner
* cells: bias charge_pump loop_filter vctrl_monitor vco coil sg13g2_inv_1 sg13g2_nand2_1

* PARAMETERS
* sorqclk.loop sets the band and the control voltage near lock.
.param band=4
.param rate=0
.param vtune=0.6
.param code=1
.csparam vsupply={vdd}

* SUPPLIES AND CONTROLS
vana vdd_ana 0 {vdd}
ven en 0 {vdd}
von on 0 {vdd}
voff off 0 0
vicp0 icp0 0 {(code-2*floor(code/2))*vdd}
vicp1 icp1 0 {floor(code/2)*vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}

* The bias blocks' unused outputs have no load, and at fast the operating point met a singular
* matrix on one of them. 1 TOhm from every node to ground changes nothing else.
.option rshunt=1e12

* PUMP WITH UP ON, FED BY ITS OWN BIAS BLOCK
xbias_up en ivco_up idiq_up idiv1_up idiv2_up ic2c_up ipump_up vdd_ana 0 bias
vup vctrl_up 0 {vtune}
xup on off off on icp0 icp1 band0 band1 band2 rate off vctrl_up vctrl_up ipump_up vdd_ana 0 charge_pump

* PUMP WITH DOWN ON
xbias_dn en ivco_dn idiq_dn idiv1_dn idiv2_dn ic2c_dn ipump_dn vdd_ana 0 bias
vdn vctrl_dn 0 {vtune}
xdn off on on off icp0 icp1 band0 band1 band2 rate off vctrl_dn vctrl_dn ipump_dn vdd_ana 0 charge_pump

* PUMP IN HOLD ON THE FILTER
xbias_hold en ivco_hold idiq_hold idiv1_hold idiv2_hold ic2c_hold ipump_hold vdd_ana 0 bias
xhold off on off on icp0 icp1 band0 band1 band2 rate on vctrl_hold vz_hold ipump_hold vdd_ana 0 charge_pump
xlf_hold vctrl_hold vz_hold 0 loop_filter

* FILTER ALONE
vfilter vctrl_filter 0 dc {vtune} ac 1
xlf vctrl_filter vz_filter 0 loop_filter

* VCO ON VCTRL
* Its varactors at the operating point, without the tank's swing.
vvco vctrl_vco 0 dc {vtune} ac 1
xcoil tank_p tank_n vdd_ana coil
xvco tank_p tank_n vctrl_vco band0 band1 band2 rate ivco_up vdd_ana 0 vco

* IDLE PUMP, MONITOR AND WIRE ON VCTRL
xbias_idle en ivco_idle idiq_idle idiv1_idle idiv2_idle ic2c_idle ipump_idle vdd_ana 0 bias
vrest vctrl_rest 0 dc {vtune} ac 1
xidle off on off on icp0 icp1 band0 band1 band2 rate off vctrl_rest vctrl_rest ipump_idle vdd_ana 0 charge_pump
xmon vctrl_rest off high low vdd_ana 0 vctrl_monitor
cw_vctrl vctrl_rest 0 15f  ; wire estimate, pump to filter and varactors, 150 um

.control
* CURRENTS FOR EVERY CODE
let vsupply_v = $&vsupply
* One sweep of the two code bits gives codes 0 to 3 in order, each point starting from the last
* one, where an operating point for each code took twice the CPU.
dc vicp0 0 $&vsupply $&vsupply vicp1 0 $&vsupply $&vsupply
set sweep = $curplot
setplot const
let up = {$sweep}.i(vup)
let down = -{$sweep}.i(vdn)
let hold_all = {$sweep}.v(vctrl_hold)
let sweep_codes = {$sweep}.v(icp0)/vsupply_v + 2*{$sweep}.v(icp1)/vsupply_v
let hold_vctrl_v = hold_all[1]

* ADMITTANCES
* The filter is read at 1 kHz for Cz + Cp and at 1 GHz, where Cz is a short behind R, for R and Cp,
* and the VCO and the rest of vctrl's load at 10 MHz, all from one operating point at code 1.
ac dec 1 1k 1g
set result = $curplot
setplot const
let f_low = real({$result}.frequency[0])
let f_mid = real({$result}.frequency[4])
let f_high = real({$result}.frequency[6])
let c_filter_total = imag(-{$result}.i(vfilter)[0])/(2*pi*f_low)
let r_ohm = 1/real(-{$result}.i(vfilter)[6])
let cp_drawn = imag(-{$result}.i(vfilter)[6])/(2*pi*f_high)
let cz_f = c_filter_total - cp_drawn
let c_vco_f = imag(-{$result}.i(vvco)[4])/(2*pi*f_mid)
let c_rest_f = imag(-{$result}.i(vrest)[4])/(2*pi*f_mid)

let index = 0
while index < 4
  let value = up[index]
  echo "iup_code$&index = $&value"
  let value = down[index]
  echo "idn_code$&index = $&value"
  let value = sweep_codes[index]
  echo "sweep_code$&index = $&value"
  let index = index + 1
end
echo "hold_vctrl_v = $&hold_vctrl_v"
echo "ac_low_hz = $&f_low"
echo "ac_mid_hz = $&f_mid"
echo "ac_high_hz = $&f_high"
echo "r_ohm = $&r_ohm"
echo "cz_f = $&cz_f"
echo "cp_drawn_f = $&cp_drawn"
echo "c_vco_f = $&c_vco_f"
echo "c_rest_f = $&c_rest_f"
.endc
.end
