sorqclk whole loop on transistors
* cells: bias coil vco div_iq cml_div2 cml_to_cmos tspc_div2 pfd charge_pump loop_filter lock_detector vctrl_monitor duty_detector sg13g2_buf_2
* sorqclk.whole sets band, rate, vpreset, vzpreset, tref0, tstop, tmax, xmu, trtol, refon, holdon, refheld,
* refshift and release ahead of this point.

* SUPPLIES
vvco vdd_vco 0 {vdd}
vdiv vdd_div 0 {vdd}
vana vdd_ana 0 {vdd}
vdig vdd_dig 0 {vdd}

* REFERENCE: 240 MHz with 50 ps edges through 200 Ohm into a kit buffer
* With refshift set, the first refheld pulses come from vrefsrc and every later one from vrefstep,
* moved by refshift. Both sources are low where they hand over.
.if (refshift == 0)
vrefsrc refs 0 pulse(0 {vdd*refon} {tref0} 50p 50p {0.5/240e6-50p} {1/240e6})
.else
vrefsrc refs refa pulse(0 {vdd*refon} {tref0} 50p 50p {0.5/240e6-50p} {1/240e6} {refheld})
vrefstep refa 0 pulse(0 {vdd*refon} {tref0+refheld/240e6+refshift} 50p 50p {0.5/240e6-50p} {1/240e6})
.endif
rrefs refs refd 200
xrefbuf ref refd vdd_dig 0 sg13g2_buf_2

* LOGIC CLOCK: 120 MHz from the reference's crystal through a kit buffer, as the sequencer clocks the
* vctrl monitor in lock; rising 2 ns after each second reference edge
vmonsrc mons 0 pulse(0 {vdd} {tref0+2n} 50p 50p {1/240e6-50p} {1/120e6})
rmons mons mond 200
xmonbuf mon_clk mond vdd_dig 0 sg13g2_buf_2

* CONTROLS: band code, pump code 1, trims at code 16, logic idle
ven en 0 {vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vhold hold 0 {vdd*holdon}
vclear clear 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vdetclk det_clk 0 0
vswap det_swap 0 0
vti0 trim_i0 0 0
vti1 trim_i1 0 0
vti2 trim_i2 0 0
vti3 trim_i3 0 0
vti4 trim_i4 0 {vdd}
vtq0 trim_q0 0 0
vtq1 trim_q1 0 0
vtq2 trim_q2 0 0
vtq3 trim_q3 0 0
vtq4 trim_q4 0 {vdd}

* PRESET HOLD: with release set, a switch holds vctrl at vpreset until then, through the tank's
* start and the VCO's settling; the loop bench's pre-runs and ten-cycle runs take it. Off by default.
.if (release > 0)
vpresetsrc preset_src 0 {vpreset}
vreleasectl release_ctl 0 pwl(0 1 {release} 1 {release+10p} 0)
spreset vctrl preset_src release_ctl 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12
.endif

* CORE
xcore ref fb vctrl en band0 band1 band2 rate icp0 icp1 hold clear wide
+ mon_clk vctrl_high vctrl_low det_clk det_swap duty_i duty_q
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4
+ clk_i_p clk_i_n clk_q_p clk_q_n vdd_vco vdd_div vdd_ana vdd_dig 0 sorqclk_core

* LOADS: serializer inputs and logic inputs
cser_ip clk_i_p 0 60f
cser_in clk_i_n 0 60f
cser_qp clk_q_p 0 60f
cser_qn clk_q_n 0 60f
cl_fb fb 0 5f
cl_wide wide 0 5f
cl_high vctrl_high 0 5f
cl_low vctrl_low 0 5f
cl_di duty_i 0 5f
cl_dq duty_q 0 5f

* START: vctrl and the zero's capacitor preset, tank kicked, PFD idle, TSPC stages set
* With its clock static each TSPC stage's output keeper is a latch, and the operating point chose
* its state by the deck's other sources (the two-source reference once started fb a 480 MHz period
* later at tt), so both stages start in the state that the one-source deck found at tt.
.ic v(vctrl)={vpreset} v(xcore.vz)={vzpreset} v(xcore.tank_p)={vdd+0.02} v(xcore.tank_n)={vdd-0.02}
+ v(xcore.up)=0 v(xcore.dn)=0 v(xcore.upb)={vdd} v(xcore.dnb)={vdd}
+ v(xcore.xpfd.xup.net5)=0 v(xcore.xpfd.xdn.net5)=0
+ v(xcore.xtspc1.q)=0 v(xcore.xtspc2.q)={vdd}

* Damped trapezoidal steps: plain trap rings on the tank's start and stalls the step on vctrl.
* The damping and the truncation tolerance are parameters. The whole-loop run takes xmu 0.49 with
* trtol 100, so nearly every step is tmax and the tank keeps 98 % of the VCO bench's swing (at xmu
* 0.3 it kept 62 %). The loop bench's VCO fit and ten-cycle runs take the same options at every
* corner, so the fitted phase model locks where these runs do.
.options method=trap xmu=0.49 rshunt=1e12
* The first step is 5 fs, a tenth of the print step. From the 0.1 ps that a 1 ps print step gives,
* the run held at 0.57 V in band 3 at ff, 1.26 V, -40 C stopped at 30 ps on a step too small at vctrl.
.tran 0.05p {tstop} 0 {tmax}
.csparam step_damping={xmu}
.csparam step_tolerance={trtol}

.control
option xmu=$&step_damping
option trtol=$&step_tolerance
run
option numdgt=12
wrdata loop.txt v(fb) v(ref) v(vctrl) v(xcore.vz) v(xcore.tank_p,xcore.tank_n) i(vvco) i(vdiv) i(vana) i(vdig)
rusage all
.endc
.end
