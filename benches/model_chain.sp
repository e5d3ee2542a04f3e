Divider chain from a running tank to the first valid fb, with the bias block
* cells: bias vco coil div_iq cml_div2 cml_to_cmos tspc_div2 sg13g2_inv_1
.param band=4
.param rate=0
.param tstop=22e-9
.csparam tstop={tstop}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vdig vdd_dig 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 {vdd}
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd 0 bias
xd_pump ipump ipump 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

* CONTROLS
vtune vctrl 0 0.575
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}
vtrim_off trim_off 0 0
vtrim_on trim_on 0 {vdd}

* TANK
xcoil tank_p tank_n vdd coil
xvco tank_p tank_n vctrl band0 band1 band2 rate ivco vdd 0 vco
cw_tank_p tank_p 0 8f  ; wire estimate, tank to div_iq, 60 um
cw_tank_n tank_n 0 8f  ; wire estimate, tank to div_iq, 60 um

* CHAIN
xdiq tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n d1_p d1_n
+ trim_off trim_off trim_off trim_off trim_on trim_off trim_off trim_off trim_off trim_on
+ idiq vdd 0 div_iq
xdiv1 d1_p d1_n d2_p d2_n idiv1 vdd 0 cml_div2
xdiv2 d2_p d2_n d3_p d3_n idiv2 vdd 0 cml_div2
xc2c d3_p d3_n c960 ic2c vdd 0 cml_to_cmos
xtspc1 c960 c480 vdd_dig 0 tspc_div2
xtspc2 c480 fb vdd_dig 0 tspc_div2
cw_d1_p d1_p 0 5f  ; wire estimate, 40 um
cw_d1_n d1_n 0 5f  ; wire estimate, 40 um
cw_fb fb 0 10f  ; wire estimate, fb to PFD and counter, 100 um

* LOADS: serializer inputs and the PFD clock pin
cser_ip clk_i_p 0 60f
cser_in clk_i_n 0 60f
cser_qp clk_q_p 0 60f
cser_qn clk_q_n 0 60f
xfb_pin fb_b fb vdd_load 0 sg13g2_inv_1

* RUNNING TANK
* A 30 mV offset starts the tank near its final amplitude, as in the tuning bench;
* the dividers start from their operating point.
.ic v(tank_p)={vdd+0.03} v(tank_n)={vdd-0.03} v(xdiq.q_p)=1.0 v(xdiq.q_n)=0.9
.nodeset v(xdiq.dummy_p)=0.6 v(xdiq.dummy_n)=0.6 v(idiq)=0.6

.option method=trap xmu=0.49 rshunt=1e12
.save v(tank_p) v(tank_n) v(clk_i_p) v(clk_i_n) v(d1_p) v(d1_n) v(d2_p) v(d2_n) v(d3_p) v(d3_n) v(c960) v(c480)
+ v(fb)

.control
tran 1p $&tstop 0 2.4p
let tank = v(tank_p) - v(tank_n)
let d1 = v(d1_p) - v(d1_n)
let d2 = v(d2_p) - v(d2_n)
let d3 = v(d3_p) - v(d3_n)
* The jitter estimate takes its edge slews from these waves, the I output's among them.
let clk_i = v(clk_i_p) - v(clk_i_n)
wrdata chain.txt tank d1 d2 d3 v(c960) v(c480) v(fb) clk_i
rusage all
.endc
.end
