PFD on-time in lock, loaded by the pump, for the pump noise's duty
* sorqclk.jitter sets vtune, band, code and offset ahead of this point.
.param vtune=0.58
.param band=4
.param rate=0
.param code=1
.param offset=0
.param period={1/240e6}
.param edge=40p

* SUPPLIES
vana vdd_ana 0 {vdd}
vdig vdd_dig 0 {vdd}
vclock vdd_clock 0 {vdd}

* CLOCKS
* fb lags ref by the locked loop's static phase error, and each passes a kit inverter.
vref_src ref_src 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
vfb_src fb_src 0 pulse({vdd} 0 {1n+offset} {edge} {edge} {period/2-edge} {period})
xref_drv ref ref_src vdd_clock 0 sg13g2_inv_1
xfb_drv fb fb_src vdd_clock 0 sg13g2_inv_1

* PFD
xpfd ref fb hold up upb dn dnb vdd_dig 0 pfd

* PUMP WITH ITS BIAS
ven en 0 {vdd}
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd_ana 0 bias
xvco_load ivco ivco 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1     ; as the VCO tail diode
xdiq_load idiq idiq 0 0 sg13_lv_nmos w=1.35u l=0.13u ng=1   ; as the div_iq diode
xdiv1_load idiv1 idiv1 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 ; as the cml_div2 diode
xdiv2_load idiv2 idiv2 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 ; as the cml_div2 diode
xc2c_load ic2c ic2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1       ; as the cml_to_cmos diode
vicp0 icp0 0 {(code-2*floor(code/2))*vdd}
vicp1 icp1 0 {floor(code/2)*vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}
vhold hold 0 0
xcp up upb dn dnb icp0 icp1 band0 band1 band2 rate hold vctrl vctrl ipump vdd_ana 0 charge_pump
vfix fix 0 {vtune}
rfix fix vctrl 10

.option method=trap rshunt=1e12
.tran 1p {1n+2.6*period} 0 5p

.control
run
let half = v(vdd_dig)[0]/2
meas tran up_width trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran dn_width trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
echo "up_width = $&up_width"
echo "dn_width = $&dn_width"
rusage all
.endc
.end
