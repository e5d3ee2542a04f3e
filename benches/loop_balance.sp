loop bench's pump balance, PFD and pump in lock with fb from the last TSPC stage
* cells: bias pfd charge_pump loop_filter vco coil vctrl_monitor lock_detector tspc_div2 sg13g2_buf_2 sg13g2_dfrbp_1 sg13g2_a21oi_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_xor2_1 sg13g2_dlygate4sd1_1 sg13g2_nor2_1
* sorqclk.loop sets vlock, band, offset, tfb and tstop.

* PARAMETERS
.param vlock=0.55
.param band=4
.param rate=0
.param offset=5e-12
.param tfb=150e-12
.param tstop=25.8e-9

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
* The last TSPC stage drives fb with the slow edge of the loop (about 170 ps at tt against the
* buffer's 30 ps), which moves the PFD's balance by tens of ps. Its 480 MHz clock comes through a
* kit buffer, so fb lags ref at the PFD by about offset once tfb is the stage's own delay.
vc480src c480s 0 pulse(0 {vdd} {1n+offset-tfb} 50p 50p {0.5/480e6-50p} {1/480e6})
rc480s c480s c480d 200
xc480buf c480 c480d vdd_dig 0 sg13g2_buf_2
xtspc c480 fb vdd_dig 0 tspc_div2
cw_fb fb 0 10f  ; wire estimate, as in the settling run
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

* VARACTOR LOAD: the VCO with its tail off, in the loop's band
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}
xcoil tank_p tank_n vdd coil
xvco tank_p tank_n vctrl band0 band1 band2 rate 0 vdd 0 vco

.ic v(vctrl)={vlock} v(vz)={vlock}
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(xpfd.xup.net5)=0 v(xpfd.xdn.net5)=0

* The settling run's reltol and damping, because the pump's charge over a period sets the balance.
.option method=trap reltol=1e-4 xmu=0.45 rshunt=1e12
.tran 1p {tstop} 0 10p

.control
run
option numdgt=12
wrdata balance.txt v(vctrl) i(vpump) v(ref) v(fb) v(up) v(dn)
rusage all
.endc
.end
