VCO impulse sensitivity from charge kicks on the tank, loaded by div_iq and the first cml_div2
* sorqclk.jitter sets these parameters ahead of this point.
.param band=4
.param rate=0
.param vtune=0.58
.param kick_charge=8f
.param kick_width=3p
.param kick_first=3n
.param kick_gap=1.3n
.param tstop=30n
.param tmax=1.3p
.param push=5u
.csparam push_level={push}
.csparam kick_first_level={kick_first}
.csparam tmax_level={tmax}
.param pushed=0

* SUPPLIES
vvco vdd_vco 0 {vdd}
vdiv vdd_div 0 {vdd}
vana vdd_ana 0 {vdd}

* CONTROLS
ven en 0 {vdd}
vtune vctrl 0 {vtune}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}
vtrim_off trim_off 0 0
vtrim_on trim_on 0 {vdd}

* BIAS
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd_ana 0 bias
xpump_load ipump ipump 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 ; stands for the pump's reference diode
xd_div2 idiv2 idiv2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_c2c ic2c ic2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

* TAIL PUSH
* A second run adds push to the VCO's bias input, which the tail mirrors, to read the pushing gain.
ipush vdd_ana ivco {pushed}

* OSCILLATOR
xcoil tank_p tank_n vdd_vco coil
xvco tank_p tank_n vctrl band0 band1 band2 rate ivco vdd_vco 0 vco
cw_tank_p tank_p 0 8f  ; wire estimate, as in the core
cw_tank_n tank_n 0 8f

* DIVIDERS AS IN THE CORE
* The tank sees div_iq and, through its latch, the first cml_div2. The later stages are left out,
* because the kicks need 1.3 ps steps and those stages cost a third of every step. The jitter
* estimate takes the edge slews from the chain run of the model bench instead.
xdiq tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n d1_p d1_n
+ trim_off trim_off trim_off trim_off trim_on trim_off trim_off trim_off trim_off trim_on idiq vdd_div 0 div_iq
xdiv1 d1_p d1_n d2_p d2_n idiv1 vdd_div 0 cml_div2
cw_d1_p d1_p 0 5f
cw_d1_n d1_n 0 5f
cl_d2_p d2_p 0 50f  ; the second cml_div2: 300 fF of coupling in series with its clock gates
cl_d2_n d2_n 0 50f
cser_ip clk_i_p 0 60f  ; serializer inputs
cser_in clk_i_n 0 60f
cser_qp clk_q_p 0 60f
cser_qn clk_q_n 0 60f

* KICKS
* Triangles of kick_charge from tank_n into tank_p, one every kick_gap. The pulse width must not
* be zero, which ngspice reads as the whole run.
ikick tank_n tank_p pulse(0 {kick_charge/kick_width} {kick_first-kick_width} {kick_width} {kick_width} 1f {kick_gap})

.ic v(tank_p)={vdd+0.03} v(tank_n)={vdd-0.03} v(xdiq.q_p)=1.0 v(xdiq.q_n)=0.9
.nodeset v(xdiq.dummy_p)=0.6 v(xdiq.dummy_n)=0.6

* Damped trapezoidal steps, as in the VCO tuning bench, against ringing of the varactors' charge nodes.
.options method=trap xmu=0.49
.tran 1p {tstop} 0 {tmax}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata isf_tank.txt v(tank_p) v(tank_n) i(vvco)

* PUSHED RUN
* Same steps, no kicks, up to the first kick.
alterparam pushed = $&push_level
alterparam kick_charge = 0
reset
tran 1p $&kick_first_level 0 $&tmax_level
wrdata isf_pushed.txt v(tank_p) v(tank_n) i(vvco)
rusage all
.endc
.end
