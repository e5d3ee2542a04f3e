loop settling run, transistor bias, PFD, pump and filter around the VCO and divider phase model
* cells: bias pfd charge_pump loop_filter lock_detector vctrl_monitor tspc_div2 sg13g2_buf_2 sg13g2_dfrbp_1 sg13g2_nand2_1 sg13g2_inv_1 sg13g2_xor2_1 sg13g2_dlygate4sd1_1 sg13g2_a21oi_1 sg13g2_nor2_1
* osdi: vco_divider_phase

* PARAMETERS
* sorqclk.loop replaces these with the fit and the start of each corner.
.param band=4
.param rate=0
.param fref=240e6
.param f0=7.68e9
.param vctrl0=0.6
.param kvco=450e6
.param kvco2=0
.param cvar=0.35p
.param phase0=-4.3354
.param tstart=3n
.param tref0=3.49n
.param cycles=170
.param vstart=0.6
.param vzstart=0.6
.param tstop={tref0 + (cycles + 0.5)/fref}

* SUPPLIES
vana vdd_ana 0 {vdd}
vdig vdd_dig 0 {vdd}

* REFERENCE: 240 MHz (234.375 MHz at the second rate) with 50 ps edges through 200 Ohm into a kit buffer,
* as in the whole loop
vrefsrc refs 0 pulse(0 {vdd} {tref0} 50p 50p {0.5/fref-50p} {1/fref})
rrefs refs refd 200
xrefbuf ref refd vdd_dig 0 sg13g2_buf_2

* LOGIC CLOCK: 120 MHz through a kit buffer, as the sequencer clocks the vctrl monitor in lock
vmonsrc mons 0 pulse(0 {vdd} {tref0+2n} 50p 50p {1/240e6-50p} {1/120e6})
rmons mons mond 200
xmonbuf mon_clk mond vdd_dig 0 sg13g2_buf_2

* CONTROLS
* hold stays low, so the pump's dummy node follows vctrl from the operating point on.
ven en 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}
vhold hold 0 0
vclear clear 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BIAS
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd_ana 0 bias

* LOOP
xpfd ref fb hold up upb dn dnb vdd_dig 0 pfd
xcp up upb dn dnb icp0 icp1 band0 band1 band2 rate hold vctrl vz ipump vdd_ana 0 charge_pump
xlf vctrl vz 0 loop_filter
cw_vctrl vctrl 0 15f  ; wire estimate, pump to filter and varactors, 150 um

* DETECTORS
xlock up dn clear wide vdd_dig 0 lock_detector
xmon vctrl mon_clk vctrl_high vctrl_low vdd_ana 0 vctrl_monitor
cl_wide wide 0 5f
cl_high vctrl_high 0 5f
cl_low vctrl_low 0 5f

* VCO AND DIVIDERS
* The phase model stands for the VCO and every divider down to 480 MHz. The last TSPC stage
* is the circuit itself, so fb reaches the PFD with the edge, drive and load of the whole loop.
.model phase_vco vco_divider_phase f0={f0} vctrl0={vctrl0} kvco={kvco} kvco2={kvco2} cvar={cvar} ratio=16
+ phase0={phase0} tstart={tstart}
nvco vctrl c480 vdd_dig 0 phase_vco
xtspc c480 fb vdd_dig 0 tspc_div2
cw_fb fb 0 10f  ; wire estimate, fb to PFD and counter, 100 um
cl_fb fb 0 5f   ; counter input

* START: vctrl and the zero's capacitor at the lock point
.ic v(vctrl)={vstart} v(vz)={vzstart}

* c480 is held low until tstart, and the TSPC stage starts with fb low, so the first rising
* edge of c480 makes the first rising edge of fb. Every node of the state is set, because a
* lone fb flips back to the state that the operating point finds.
.ic v(fb)=0 v(xtspc.q)={vdd} v(xtspc.b)={vdd} v(xtspc.a)=0

* PFD idle at the start, as in the whole loop
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(xpfd.xup.net5)=0 v(xpfd.xdn.net5)=0

* Keep reltol at 1e-4 and xmu at 0.45. At the default reltol the pump's charge per cycle is
* integrated only to about 1 %, which moves the locked phase error by 4 ps with the step size.
* Undamped trap (xmu 0.5) rings on the stiff clock nodes and kicks vz by about 1 fC now and
* then, which shows as 1 ps steps in the phase error long after lock.
.option method=trap reltol=1e-4 xmu=0.45 rshunt=1e12
.tran 10p {tstop} 0 80p

.control
run
option numdgt=12
wrdata settle.txt v(ref) v(fb) v(refs) v(vctrl) v(vz) v(up) v(c480) v(xcp.dummy)
let points = length(time)
echo "time_points = $&points"
rusage all
.endc

.end
