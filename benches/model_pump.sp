Pump current per band and code against vctrl with the bias block, hold clamp voltage and vctrl impedance
* cells: bias charge_pump loop_filter vco coil vctrl_monitor sg13g2_inv_1
* sorqclk.modelbench runs the sweeps with part=0 and the vctrl node with part=1.
.param part=0
.param rate=0
.csparam part={part}

* SUPPLY AND CODE
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* The VCO and the second pump cost about ten times the pump in every DC point, so the 64 sweeps
* run in a circuit of their own.
.if (part == 0)

* PUMP UNDER TEST, FED BY THE BIAS BLOCK
* Unused bias outputs go into NMOS diodes like the block inputs they feed.
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd 0 bias
xd_vco ivco ivco 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_diq idiq idiq 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div1 idiv1 idiv1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div2 idiv2 idiv2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_c2c ic2c ic2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vrate rate 0 {vdd*rate}
vhold hold 0 0
vset vctrl 0 0.6
xpump up upb dn dnb icp0 icp1 band0 band1 band2 rate hold vctrl vctrl ipump vdd 0 charge_pump

.else

* VCTRL NODE IN LOCK
* Second pump with its bias block, idle, with the filter, pump and VCO in band 4 and
* the vctrl monitor on the node. A 1 GOhm fixture sets the DC point.
xbias_l en ivco_l idiq_l idiv1_l idiv2_l ic2c_l ipump_l vdd 0 bias
xd_diq_l idiq_l idiq_l 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div1_l idiv1_l idiv1_l 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div2_l idiv2_l idiv2_l 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_c2c_l ic2c_l ic2c_l 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
vhold_l hold_l 0 0
xpump_l 0 vdd 0 vdd icp0 icp1 0 0 vdd 0 hold_l vctrl_l vz_l ipump_l vdd 0 charge_pump
xfilter vctrl_l vz_l 0 loop_filter
xcoil tank_p tank_n vdd coil
xvco tank_p tank_n vctrl_l 0 0 vdd 0 ivco_l vdd 0 vco
xmon vctrl_l 0 mon_high mon_low vdd 0 vctrl_monitor
cw_vctrl vctrl_l 0 20f  ; wire estimate, pump to VCO and monitor, 150 um
rfix vset_l vctrl_l 1g
vset_l vset_l 0 0.6
iprobe 0 vctrl_l dc 0 ac 1
.endif

* The pump reference's rppd and rsil meet at a node that only resistors reach, and the first
* Newton step of a sweep could find it singular (ss, 1.14 V, -40 C). 1 TOhm from every node to
* ground changes nothing else.
.option rshunt=1e12

.control
* Vectors that must outlive an analysis are made in the const plot.
op
set result = $curplot
setplot const
let supply = {$result}.v(vdd)

if part = 0

* CURRENTS PER BAND, CODE AND DIRECTION AGAINST VCTRL
let band = 0
while band < 8
  let band0 = supply*(band - 2*floor(band/2))
  let band1 = supply*(floor(band/2) - 2*floor(band/4))
  let band2 = supply*floor(band/4)
  alter vband0 dc = $&band0
  alter vband1 dc = $&band1
  alter vband2 dc = $&band2
  let code = 0
  while code < 4
    let bit0 = supply*(code - 2*floor(code/2))
    let bit1 = supply*floor(code/2)
    alter vicp0 dc = $&bit0
    alter vicp1 dc = $&bit1
    alter vup dc = $&supply
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&supply
    dc vset 0.3 0.85 0.025
    wrdata pump_up_{$&band}_{$&code}.txt i(vset)
    destroy $curplot
    alter vup dc = 0
    alter vupb dc = $&supply
    alter vdn dc = $&supply
    alter vdnb dc = 0
    dc vset 0.3 0.85 0.025
    let sink = -i(vset)
    wrdata pump_dn_{$&band}_{$&code}.txt sink
    destroy $curplot
    let code = code + 1
  end
  let band = band + 1
end

else

* HOLD CLAMP
alter vhold_l dc = $&supply
op
set result = $curplot
setplot const
let hold_vctrl_v = {$result}.v(vctrl_l)
echo "hold_vctrl_v = $&hold_vctrl_v"
destroy $result
alter vhold_l dc = 0

* VCTRL IMPEDANCE IN LOCK
alter vset_l dc = 0.575
ac dec 10 100k 1g
wrdata impedance.txt real(v(vctrl_l)) imag(v(vctrl_l))

end
.endc
.end
