VCO device noise at bias points through its cycle, and coil noise
* sorqclk.jitter sets band, vtune, amplitude and fvco ahead of this point.
.param band=4
.param rate=0
.param vtune=0.58
.param amplitude=0.9
.csparam amplitude_level={amplitude}
.csparam vdd_level={vdd}
.param fvco=7.68e9
.csparam fvco_level={fvco}
.param vdiff=0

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
xpump_load ipump ipump 0 0 sg13_lv_nmos w=10u l=0.5u ng=2   ; as the pump reference diode
xdiv1_load idiv1 idiv1 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 ; as the cml_div2 diode
xdiv2_load idiv2 idiv2 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 ; as the cml_div2 diode
xc2c_load ic2c ic2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1       ; as the cml_to_cmos diode

* VCO AND ITS DIVIDER LOAD
* The coil is left out here. Noiseless 0.1 Ohm fixtures hold the tank at vdd plus and minus half
* of vdiff, so the output across them is the short-circuit noise current into the tank.
xvco tank_p tank_n vctrl band0 band1 band2 rate ivco vdd_vco 0 vco
xdiq tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n d1_p d1_n
+ trim_off trim_off trim_off trim_off trim_on trim_off trim_off trim_off trim_off trim_on idiq vdd_div 0 div_iq
cser_ip clk_i_p 0 60f  ; serializer inputs
cser_in clk_i_n 0 60f
cser_qp clk_q_p 0 60f
cser_qn clk_q_n 0 60f
cnext_p d1_p 0 60f     ; next divider input
cnext_n d1_n 0 60f
vfix_p fix_p 0 dc {vdd+vdiff/2} ac 1
vfix_n fix_n 0 {vdd-vdiff/2}
rfix_p fix_p tank_p 0.1 noisy=0
rfix_n fix_n tank_n 0.1 noisy=0

* COIL
* Held the same way at vdd, apart from the VCO.
xcoil coil_p coil_n vdd_vco coil
vcoil_p coil_fix_p 0 {vdd}
vcoil_n coil_fix_n 0 {vdd}
rcoil_p coil_fix_p coil_p 0.1 noisy=0
rcoil_n coil_fix_n coil_n 0.1 noisy=0

.nodeset v(xdiq.dummy_p)=0.6 v(xdiq.dummy_n)=0.6
.option itl1=500 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
let fstop = 2*fvco_level

noise v(coil_p,coil_n) vfix_p dec 10 1e3 $&fstop
setplot noise1
wrdata noise_coil.txt frequency onoise_spectrum

* BIAS POINTS
* Sixteen points evenly spaced in phase, vdiff = amplitude sin(2 pi k/16). Loop
* variables live in the const plot, which every later plot can see.
setplot const
let k = 0
while k < 16
  let level = amplitude_level*sin(2*pi*k/16)
  let high = vdd_level + level/2
  let low = vdd_level - level/2
  alter vfix_p dc=$&high
  alter vfix_n dc=$&low
  noise v(tank_p,tank_n) vfix_p dec 10 1e3 $&fstop
  let index = 2*k + 3
  setplot noise$&index
  wrdata noise_vco_{$&k}.txt frequency onoise_spectrum
  setplot const
  let k = k + 1
end
.endc
.end
