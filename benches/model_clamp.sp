Hold clamp settling of vctrl and the zero capacitor from both ends of compliance
* cells: bias charge_pump loop_filter sg13g2_inv_1

* SUPPLY
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* PUMP IN HOLD FROM 0.35 V
* Both pumps run in band 0, at their largest current.
xbias_a en ivco_a idiq_a idiv1_a idiv2_a ic2c_a ipump_a vdd 0 bias
xd_vco_a ivco_a ivco_a 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_diq_a idiq_a idiq_a 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div1_a idiv1_a idiv1_a 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div2_a idiv2_a idiv2_a 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_c2c_a ic2c_a ic2c_a 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xpump_a 0 vdd 0 vdd icp0 icp1 0 0 0 0 hold vctrl_a vz_a ipump_a vdd 0 charge_pump
xfilter_a vctrl_a vz_a 0 loop_filter
cw_a vctrl_a 0 15f  ; wire estimate, pump to filter and varactors, 150 um

* PUMP IN HOLD FROM 0.80 V
xbias_b en ivco_b idiq_b idiv1_b idiv2_b ic2c_b ipump_b vdd 0 bias
xd_vco_b ivco_b ivco_b 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_diq_b idiq_b idiq_b 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div1_b idiv1_b idiv1_b 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div2_b idiv2_b idiv2_b 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_c2c_b ic2c_b ic2c_b 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xpump_b 0 vdd 0 vdd icp0 icp1 0 0 0 0 hold vctrl_b vz_b ipump_b vdd 0 charge_pump
xfilter_b vctrl_b vz_b 0 loop_filter
cw_b vctrl_b 0 15f  ; wire estimate, pump to filter and varactors, 150 um

* The operating point holds both filters at the compliance ends, and hold then
* releases them at t = 0.
.ic v(vctrl_a)=0.35 v(vz_a)=0.35 v(vctrl_b)=0.80 v(vz_b)=0.80

.option method=trap rshunt=1e12
.control
tran 2n 3u 0 10n
wrdata clamp.txt v(vctrl_a) v(vz_a) v(vctrl_b) v(vz_b)
.endc
.end
