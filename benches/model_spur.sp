PFD, pump and filter in lock with the bias block and a clocked vctrl monitor, for the reference spur
* cells: bias pfd charge_pump loop_filter vco coil vctrl_monitor lock_detector tspc_div2 sg13g2_buf_2 sg13g2_inv_1
* sorqclk.modelbench sets vlock, offset, tfb and tstop ahead of this point, and band to the lock band.
.param band=4
.param rate=0

* SUPPLIES
vana vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
ven en 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vhold hold 0 0
vclear clear 0 0

* REFERENCE: 240 MHz with 50 ps edges through 200 Ohm into a kit buffer
vrefsrc refs 0 pulse(0 {vdd} 1n 50p 50p {0.5/240e6-50p} {1/240e6})
rrefs refs refd 200
xrefbuf ref refd vdd_dig 0 sg13g2_buf_2

* FB
* fb lags by the static phase error at which the pump leaves no charge over a period. The model
* bench searches for it on short runs of this deck, and the ammeter vpump counts that charge.
* The last TSPC stage drives fb with the loop's own slow edge, which moves that balance by tens of
* ps from a buffered fb. Its 480 MHz clock comes through a kit buffer, placed tfb (the stage's delay
* in the chain run) ahead, so fb lags ref at the PFD by about offset.
vc480src c480s 0 pulse(0 {vdd} {1n+offset-tfb} 50p 50p {0.5/480e6-50p} {1/480e6})
rc480s c480s c480d 200
xc480buf c480 c480d vdd_dig 0 sg13g2_buf_2
xtspc c480 fb vdd_dig 0 tspc_div2
cw_fb fb 0 10f  ; wire estimate, fb to PFD and counter, 100 um
cl_fb fb 0 5f   ; counter input
.ic v(fb)=0 v(xtspc.q)={vdd} v(xtspc.b)={vdd} v(xtspc.a)=0

* LOGIC CLOCK: 120 MHz through a kit buffer, rising 2 ns after every second reference edge
vmonsrc mons 0 pulse(0 {vdd} 3n 50p 50p {1/240e6-50p} {1/120e6})
rmons mons mond 200
xmonbuf mon_clk mond vdd_dig 0 sg13g2_buf_2

* LOOP
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd 0 bias
xd_diq idiq idiq 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div1 idiv1 idiv1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div2 idiv2 idiv2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_c2c ic2c ic2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xpfd ref fb hold up upb dn dnb vdd_dig 0 pfd
xcp up upb dn dnb icp0 icp1 band0 band1 band2 rate hold pump_out vz ipump vdd 0 charge_pump
vpump pump_out vctrl 0  ; 0 V, so the pump sees vctrl unchanged
xlf vctrl vz 0 loop_filter
cw_vctrl vctrl 0 15f  ; wire estimate, pump to filter and varactors, 150 um
xlock up dn clear wide vdd_dig 0 lock_detector
xmon vctrl mon_clk vctrl_high vctrl_low vdd 0 vctrl_monitor
cl_wide wide 0 5f
cl_high vctrl_high 0 5f
cl_low vctrl_low 0 5f

* VARACTOR LOAD
* The VCO's tail is left off (ibias at ground), so its varactors load vctrl at
* the tank's DC point without an oscillation that would force picosecond steps.
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}
xcoil tank_p tank_n vdd coil
xvco tank_p tank_n vctrl band0 band1 band2 rate 0 vdd 0 vco

.ic v(vctrl)={vlock} v(vz)={vlock}

.option method=trap rshunt=1e12
.tran 1p {tstop} 0 10p

.control
run
wrdata spur.txt v(vctrl) i(vpump) v(ref) v(fb)
rusage all
.endc
.end
