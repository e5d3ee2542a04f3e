VCO start-up from a small charge kick with the bias block, loaded by div_iq
* cells: bias vco coil div_iq sg13g2_inv_1
.param band=4
.param rate=0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd 0 bias
xd_div1 idiv1 idiv1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div2 idiv2 idiv2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_c2c ic2c ic2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_pump ipump ipump 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

* CONTROLS
vtune vctrl 0 0.575
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}

* TANK
xcoil tank_p tank_n vdd coil
xvco tank_p tank_n vctrl band0 band1 band2 rate ivco vdd 0 vco
cw_tank_p tank_p 0 8f  ; wire estimate, tank to div_iq, 60 um
cw_tank_n tank_n 0 8f  ; wire estimate, tank to div_iq, 60 um

* DIVIDER LOAD AT TRIM CODE 16
vtrim_off trim_off 0 0
vtrim_on trim_on 0 {vdd}
xdiv tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n
+ trim_off trim_off trim_off trim_off trim_on trim_off trim_off trim_off trim_off trim_on
+ idiq vdd 0 div_iq
cser_ip clk_i_p 0 60f
cser_in clk_i_n 0 60f
cser_qp clk_q_p 0 60f
cser_qn clk_q_n 0 60f
cnext_p div_p 0 60f
cnext_n div_n 0 60f

* SEED
* 0.1 fC across the tank at 0.1 ns gives about 0.2 mV, near the tank's own
* kT/C noise of about 0.1 mV. An imbalance set by .ic would also set the coil
* current and start the tank near full swing.
ikick tank_p tank_n pulse(0 10u 0.1n 1p 1p 10p 1)
.nodeset v(xdiv.dummy_p)=0.6 v(xdiv.dummy_n)=0.6 v(idiq)=0.6

* xmu = 0.49 damps the ringing of the varactors' NQS nodes, as in the tuning bench.
.option method=trap xmu=0.49 rshunt=1e12
.save v(tank_p) v(tank_n)

* The swing settles within 5 ns of the kick. The run ends at 12 ns, and the growth time's check of
* the last 4 ns fails the bench if the swing still moves there.
.control
tran 1p 12n 0 2.4p
let vd = v(tank_p) - v(tank_n)
wrdata vco_start.txt vd
rusage all
.endc
.end
