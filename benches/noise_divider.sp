Divider chain and output buffer noise at their balanced operating points
.param vdd_half={vdd/2}
.csparam vdd_level={vdd}
.csparam c2c_level={vdd-0.25}

* SUPPLIES
vdiv vdd_div 0 {vdd}
vdig vdd_dig 0 {vdd}
vana vdd_ana 0 {vdd}

* BIAS
ven en 0 {vdd}
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd_ana 0 bias
xvco_load ivco ivco 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1  ; as the VCO tail diode
xpump_load ipump ipump 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 ; as the pump reference diode

* FIRST DIVIDER AND BUFFERS
* The clock coupling caps hold the tank's DC away, so the tank nodes sit at vdd as through the coil.
vtrim_off trim_off 0 0
vtrim_on trim_on 0 {vdd}
xdiq vdd_div vdd_div clk_i_p clk_i_n clk_q_p clk_q_n d1_p d1_n
+ trim_off trim_off trim_off trim_off trim_on trim_off trim_off trim_off trim_off trim_on idiq vdd_div 0 div_iq
cser_ip clk_i_p 0 60f  ; serializer inputs
cser_in clk_i_n 0 60f
cser_qp clk_q_p 0 60f
cser_qn clk_q_n 0 60f

* CML DIVIDERS
xdiv1 d1_p d1_n d2_p d2_n idiv1 vdd_div 0 cml_div2
xdiv2 d2_p d2_n d3_p d3_n idiv2 vdd_div 0 cml_div2
cw_d1_p d1_p 0 5f
cw_d1_n d1_n 0 5f
cin_d3_p d3_p 0 3f  ; cml_to_cmos input gate
cin_d3_n d3_n 0 3f

* CML TO CMOS
* Fed apart from the chain by a DC pair at the CML common mode. The p input is then moved
* to where the output crosses vdd/2.
.param c2c_cm={vdd-0.25}
vc2c_p c2c_p 0 dc {c2c_cm} ac 1
vc2c_n c2c_n 0 {c2c_cm}
xc2c c2c_p c2c_n c960 ic2c vdd_div 0 cml_to_cmos
xc2c_load c960 c480_unused vdd_dig 0 tspc_div2

* TSPC OUTPUT STAGE
* The clock is held high, so q is low and the output pull-up drives. The output is held at vdd/2
* through a noiseless fixture, which gives the pull-up's current and its noise at the crossing.
vtspc_clk tspc_clk 0 {vdd}
xtspc tspc_clk tspc_out vdd_dig 0 tspc_div2
vtspc_fix tspc_fix 0 {vdd_half}
rtspc_fix tspc_fix tspc_out 1 noisy=0

.nodeset v(xdiq.dummy_p)=0.6 v(xdiq.dummy_n)=0.6

* NOISE REFERENCE
* .noise needs an input source; this one drives nothing.
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0
.option itl1=500 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* CROSSING OF THE CML TO CMOS STAGE
let supply = vdd_level
let half = supply/2
let low = c2c_level - 0.05
let high = c2c_level + 0.05
dc vc2c_p $&low $&high 1m
meas dc c2c_cross find v(c2c_p) when v(c960)=$&half
set result = $curplot
setplot const
let cross = {$result}.c2c_cross
alter vc2c_p dc = $&cross

op
let tspc_current = -i(vtspc_fix)
echo "tspc_current = $&tspc_current"

noise v(d1_p,d1_n) vnoise_in dec 10 1e6 1e11
setplot noise1
wrdata noise_div_iq.txt frequency onoise_spectrum
noise v(clk_i_p,clk_i_n) vnoise_in dec 10 1e6 1e11
setplot noise3
wrdata noise_buffer.txt frequency onoise_spectrum
noise v(d2_p,d2_n) vnoise_in dec 10 1e6 1e11
setplot noise5
wrdata noise_div1.txt frequency onoise_spectrum
noise v(d3_p,d3_n) vnoise_in dec 10 1e6 1e11
setplot noise7
wrdata noise_div2.txt frequency onoise_spectrum
noise v(c960) vc2c_p dec 10 1e3 1e11
setplot noise9
wrdata noise_c2c.txt frequency onoise_spectrum inoise_spectrum
noise v(tspc_out) vnoise_in dec 10 1e6 1e11
setplot noise11
wrdata noise_tspc.txt frequency onoise_spectrum
.endc
.end
