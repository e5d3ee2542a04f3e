Pump and VCO tail start from bias enable under hold, and hold release into a loop at zero phase error
* cells: bias pfd charge_pump loop_filter vco sg13g2_buf_2 sg13g2_inv_1

.param offset=35p
.param enable=20n
.param release=2.0215u  ; twice the slowest enable-to-valid time, so the value before release is final
.param tstop={release + 110n}
.param period={1/240e6}
.csparam enable={enable}
.csparam release={release}
.csparam tstop={tstop}

* SUPPLIES AND CONTROLS
vana vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
ven en 0 pwl(0 0 {enable} 0 {enable+100p} {vdd})
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* REFERENCE AND FB: 240 MHz with 50 ps edges through 200 Ohm into kit buffers
* fb lags by the offset at which the pump's net charge per cycle is about zero. The clocks start
* five cycles ahead of release, since the PFD is held in reset until then.
.param clocks={release - 5*period - 1n}
vrefsrc refs 0 pulse(0 {vdd} {clocks} 50p 50p {period/2-50p} {period})
rrefs refs refd 200
xrefbuf ref refd vdd_dig 0 sg13g2_buf_2
vfbsrc fbs 0 pulse(0 {vdd} {clocks+offset} 50p 50p {period/2-50p} {period})
rfbs fbs fbd 200
xfbbuf fb fbd vdd_dig 0 sg13g2_buf_2

* LOOP UNDER HOLD
* Every pump here runs in band 0, as the VCO does, at its largest current.
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd 0 bias
xd_diq idiq idiq 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div1 idiv1 idiv1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div2 idiv2 idiv2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_c2c ic2c ic2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xpfd ref fb hold up upb dn dnb vdd_dig 0 pfd
xcp up upb dn dnb icp0 icp1 0 0 0 0 hold vctrl vz ipump vdd 0 charge_pump
xlf vctrl vz 0 loop_filter
cw_vctrl vctrl 0 15f  ; wire estimate, pump to filter and varactors, 150 um
cl_up up 0 5f   ; lock detector input
cl_dn dn 0 5f   ; lock detector input

* VCO ON THE SAME BIAS BLOCK
* The tank is held at vdd, where the coil's centre tap puts it, so the pair carries the tail
* current without oscillating and the run keeps its long steps.
vtank tank 0 {vdd}
vtune tune 0 0.575
xvco tank tank tune 0 0 0 0 ivco vdd 0 vco

* PUMP WITH UP ON, OWN BIAS BLOCK
xbias_u en ivco_u idiq_u idiv1_u idiv2_u ic2c_u ipump_u vdd 0 bias
xd_vco_u ivco_u ivco_u 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_diq_u idiq_u idiq_u 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div1_u idiv1_u idiv1_u 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div2_u idiv2_u idiv2_u 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_c2c_u ic2c_u ic2c_u 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xcp_u vdd 0 0 vdd icp0 icp1 0 0 0 0 hold vctrl_u vctrl_u ipump_u vdd 0 charge_pump
vset_u vctrl_u 0 {vdd/2}  ; at the clamp voltage, so the clamp adds no current under hold

* PUMP WITH DOWN ON, OWN BIAS BLOCK
xbias_d en ivco_d idiq_d idiv1_d idiv2_d ic2c_d ipump_d vdd 0 bias
xd_vco_d ivco_d ivco_d 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_diq_d idiq_d idiq_d 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div1_d idiv1_d idiv1_d 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div2_d idiv2_d idiv2_d 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_c2c_d ic2c_d ic2c_d 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xcp_d 0 vdd vdd 0 icp0 icp1 0 0 0 0 hold vctrl_d vctrl_d ipump_d vdd 0 charge_pump
vset_d vctrl_d 0 {vdd/2}  ; as vset_u

.option method=trap rshunt=1e12
* Steps up to 5 ns under hold, where everything settles over hundreds of ns; the clock edges keep
* them short after release. 500 ps steps gave valid times within 0.3 ns of these.
.control
tran 10p $&tstop 0 5n
let half = v(vdd)[0]/2
let up_ua = 1e6*i(vset_u)
let dn_ua = -1e6*i(vset_d)

* ENABLE TO VALID
* Icp is judged against its value 1 ns before release, and is valid from the last time it
* leaves a 1 % band around it.
let settled_at = release - 1n
meas tran up_final find up_ua at=$&settled_at
meas tran dn_final find dn_ua at=$&settled_at
let up_error = abs(up_ua/up_final - 1)
let dn_error = abs(dn_ua/dn_final - 1)
meas tran up_valid when up_error=0.01 cross=last from=$&enable to=$&settled_at
meas tran dn_valid when dn_error=0.01 cross=last from=$&enable to=$&settled_at
let up_valid_ns = 1e9*(up_valid - enable)
let dn_valid_ns = 1e9*(dn_valid - enable)
echo "icp_up_ua = $&up_final"
echo "icp_dn_ua = $&dn_final"
echo "up_valid_ns = $&up_valid_ns"
echo "dn_valid_ns = $&dn_valid_ns"

meas tran tail_final find v(xvco.tail_gate) at=$&settled_at
let tail_error = abs(v(xvco.tail_gate)/tail_final - 1)
meas tran tail_valid when tail_error=0.01 cross=last from=$&enable to=$&settled_at
let tail_valid_ns = 1e9*(tail_valid - enable)
echo "tail_gate_v = $&tail_final"
echo "tail_valid_ns = $&tail_valid_ns"

* RELEASE STEP OF ICP
* The first 5 ns after release are left out, because the clamp switches' gate edges reach the
* fixed vctrl sources as a spike that no loop filter would see as charge.
let late = release + 5n
let after = release + 100n
meas tran up_after_max max up_error from=$&late to=$&after
meas tran dn_after_max max dn_error from=$&late to=$&after
let up_release_pct = 100*up_after_max
let dn_release_pct = 100*dn_after_max
echo "icp_up_release_pct = $&up_release_pct"
echo "icp_dn_release_pct = $&dn_release_pct"

* VCTRL AND DUMMY NODE
let before = release - 100n
let gap = abs(v(xcp.dummy) - v(vctrl))
meas tran gap_hold_max max gap from=$&before to=$&release
meas tran gap_after_max max gap from=$&release to=$&after
meas tran vctrl_release find v(vctrl) at=$&release
let kick = abs(v(vctrl) - vctrl_release)
meas tran kick_max max kick from=$&release to=$&after
let gap_hold_mv = 1e3*gap_hold_max
let gap_after_mv = 1e3*gap_after_max
let kick_mv = 1e3*kick_max
echo "vctrl_release_v = $&vctrl_release"
echo "dummy_gap_hold_mv = $&gap_hold_mv"
echo "dummy_gap_after_mv = $&gap_after_mv"
echo "vctrl_kick_mv = $&kick_mv"
wrdata hold_release.txt v(vctrl) v(xcp.dummy) up_ua dn_ua v(up) v(dn)
rusage all
.endc
.end
