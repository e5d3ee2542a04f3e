VCO impulse sensitivity from charge kicks on the tank, with the divider chain as its load
* sorqclk.jitter sets these parameters ahead of this point.
.param band=4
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
vdig vdd_dig 0 {vdd}

* CONTROLS
ven en 0 {vdd}
vtune vctrl 0 {vtune}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vtrim_off trim_off 0 0
vtrim_on trim_on 0 {vdd}

* BIAS
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd_ana 0 bias
xpump_load ipump ipump 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 ; stands for the pump's reference diode

* TAIL PUSH
* A second run adds push to the VCO's bias input, which the tail mirrors, to read the pushing gain.
ipush vdd_ana ivco {pushed}

* OSCILLATOR
xcoil tank_p tank_n vdd_vco coil
xvco tank_p tank_n vctrl band0 band1 band2 ivco vdd_vco 0 vco
cw_tank_p tank_p 0 8f  ; wire estimate, as in the core
cw_tank_n tank_n 0 8f

* DIVIDER CHAIN AS IN THE CORE
xdiq tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n d1_p d1_n
+ trim_off trim_off trim_off trim_off trim_on trim_off trim_off trim_off trim_off trim_on idiq vdd_div 0 div_iq
xdiv1 d1_p d1_n d2_p d2_n idiv1 vdd_div 0 cml_div2
xdiv2 d2_p d2_n d3_p d3_n idiv2 vdd_div 0 cml_div2
xc2c d3_p d3_n c960 ic2c vdd_div 0 cml_to_cmos
xtspc1 c960 c480 vdd_dig 0 tspc_div2
xtspc2 c480 fb vdd_dig 0 tspc_div2
cw_d1_p d1_p 0 5f
cw_d1_n d1_n 0 5f
cw_fb fb 0 10f
cser_ip clk_i_p 0 60f  ; serializer inputs
cser_in clk_i_n 0 60f
cser_qp clk_q_p 0 60f
cser_qn clk_q_n 0 60f
cl_fb fb 0 5f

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
wrdata isf_chain.txt v(clk_i_p,clk_i_n) v(d1_p,d1_n) v(d2_p,d2_n) v(d3_p,d3_n) v(c960) v(c480) v(fb)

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
