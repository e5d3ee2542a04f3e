VCO and divider chain at a fixed control voltage, with the step options of the whole loop
* cells: bias coil vco div_iq cml_div2 cml_to_cmos tspc_div2 sg13g2_dfrbp_1 sg13g2_inv_1

* PARAMETERS
* sorqclk.loop sets the band and control voltage of each run.
.param band=4
.param rate=0
.param vtune=0.6
.param tstop=3.5n
.param tmax={1/7.68e9/30}

* SUPPLIES
vvco vdd_vco 0 {vdd}
vdiv vdd_div 0 {vdd}
vana vdd_ana 0 {vdd}
vdig vdd_dig 0 {vdd}

* BIAS
ven en 0 {vdd}
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd_ana 0 bias

* CONTROLS: band code, trims at code 16
vtune vctrl 0 {vtune}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}
vtrim_off trim_off 0 0
vtrim_on trim_on 0 {vdd}

* OSCILLATOR
xcoil tank_p tank_n vdd_vco coil
xvco tank_p tank_n vctrl band0 band1 band2 rate ivco vdd_vco 0 vco
cw_tank_p tank_p 0 8f  ; wire estimate, tank to div_iq, 60 um
cw_tank_n tank_n 0 8f  ; wire estimate, tank to div_iq, 60 um

* DIVIDER CHAIN
xdiq tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n d1_p d1_n
+ trim_off trim_off trim_off trim_off trim_on trim_off trim_off trim_off trim_off trim_on idiq vdd_div 0 div_iq
xdiv1 d1_p d1_n d2_p d2_n idiv1 vdd_div 0 cml_div2
xdiv2 d2_p d2_n d3_p d3_n idiv2 vdd_div 0 cml_div2
xc2c d3_p d3_n c960 ic2c vdd_div 0 cml_to_cmos
xtspc1 c960 c480 vdd_dig 0 tspc_div2
xtspc2 c480 fb vdd_dig 0 tspc_div2
cw_d1_p d1_p 0 5f  ; wire estimate, 40 um
cw_d1_n d1_n 0 5f  ; wire estimate, 40 um
cw_fb fb 0 10f     ; wire estimate, fb to PFD and counter, 100 um

* LOADS: serializer inputs, PFD clock pin and counter input
cser_ip clk_i_p 0 60f
cser_in clk_i_n 0 60f
cser_qp clk_q_p 0 60f
cser_qn clk_q_n 0 60f
xpin pin_q pin_qn fb vdd_dig vdd_dig vdd_dig 0 sg13g2_dfrbp_1
cl_fb fb 0 5f

* START: tank kicked as in the whole loop
.ic v(tank_p)={vdd+0.02} v(tank_n)={vdd-0.02}

* Same method, damping, truncation tolerance and largest step as the loop bench's transistor runs of
* the whole loop, because trapezoidal steps slow the tank by about (w h)^2/12 and the fit must carry
* the same error as the loop it stands for. With trtol 100 nearly every step is tmax, which reads the
* tank about 0.24 % slower than the default tolerance at tt.
.options method=trap xmu=0.49 trtol=100 rshunt=1e12
.tran 1p {tstop} 0 {tmax}

.control
run
option numdgt=12
wrdata vco.txt v(tank_p,tank_n) v(d1_p,d1_n) v(d2_p,d2_n) v(d3_p,d3_n) v(c960) v(c480) v(fb)
rusage all
.endc
.end
