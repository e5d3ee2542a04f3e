Charge pump output noise at vctrl with its bias block, pulses on and off
* sorqclk.jitter sets vtune, band and code ahead of this point.
.param vtune=0.58
.param band=4
.param rate=0
.param code=1
.csparam vdd_level={vdd}

* SUPPLIES
vana vdd_ana 0 {vdd}
vdig vdd_dig 0 {vdd}

* BIAS
ven en 0 {vdd}
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd_ana 0 bias
xvco_load ivco ivco 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1     ; as the VCO tail diode
xdiq_load idiq idiq 0 0 sg13_lv_nmos w=1.35u l=0.13u ng=1   ; as the div_iq diode
xdiv1_load idiv1 idiv1 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 ; as the cml_div2 diode
xdiv2_load idiv2 idiv2 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 ; as the cml_div2 diode
xc2c_load ic2c ic2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1       ; as the cml_to_cmos diode

* PUMP
* Up and down are held on together, as they are for the PFD's pulse in lock.
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vicp0 icp0 0 {(code-2*floor(code/2))*vdd}
vicp1 icp1 0 {floor(code/2)*vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}
vhold hold 0 0
xcp up upb dn dnb icp0 icp1 band0 band1 band2 rate hold vctrl vctrl ipump vdd_ana 0 charge_pump

* VCTRL FIXTURE
* vctrl is held at the lock voltage through a noiseless 10 Ohm resistor, far below the pump's
* output resistance, so the output noise over 10 Ohm is the pump's short-circuit noise current.
vfix fix 0 dc {vtune} ac 1
rfix fix vctrl 10 noisy=0
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
print i(vfix)
noise v(vctrl) vfix dec 10 1e3 1e9
setplot noise1
wrdata noise_pump_on.txt frequency onoise_spectrum

alter vup dc=0
alter vupb dc=vdd_level
alter vdn dc=0
alter vdnb dc=vdd_level
noise v(vctrl) vfix dec 10 1e3 1e9
setplot noise3
wrdata noise_pump_off.txt frequency onoise_spectrum
.endc
.end
