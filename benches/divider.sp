div_iq alone at code 16 with its next-stage loads: I/Q spacing and duty
* cells: div_iq cml_div2

.param f_in=7.53e9
.param amp=0.36    ; V differential peak at the port, 70 % of the least VCO swing at slow (0.51 V)
.param tstop=9n
.param code_i=16
.param code_q=16
.func bit(code, index) {floor(code/2^index + 1e-6) - 2*floor(code/2^(index + 1) + 1e-6)}
.csparam run_stop={tstop}
.csparam tank_frequency={f_in}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias_dut vdd ibias_dut 50u
ibias_next vdd ibias_next 50u

* TANK MODEL
* The VCO's swing is measured with div_iq on the tank, so the drive sets that swing at div_iq's port.
* A resistive source of the tank's size would lose a third of it to div_iq's capacitive load, which
* the real tank tunes out; about 15 Ohm keeps the port within 2 % of the source.
vtank_p src_p 0 sin({vdd} {amp/2} {f_in} 0 0 0)
vtank_n src_n 0 sin({vdd} {amp/2} {f_in} 0 0 180)
xrtank_p src_p tank_p 0 rppd w=20u l=0.9u b=0
xrtank_n src_n tank_n 0 rppd w=20u l=0.9u b=0

* TRIM CODES
vti0 trim_i0 0 {vdd*bit(code_i, 0)}
vti1 trim_i1 0 {vdd*bit(code_i, 1)}
vti2 trim_i2 0 {vdd*bit(code_i, 2)}
vti3 trim_i3 0 {vdd*bit(code_i, 3)}
vti4 trim_i4 0 {vdd*bit(code_i, 4)}
vtq0 trim_q0 0 {vdd*bit(code_q, 0)}
vtq1 trim_q1 0 {vdd*bit(code_q, 1)}
vtq2 trim_q2 0 {vdd*bit(code_q, 2)}
vtq3 trim_q3 0 {vdd*bit(code_q, 3)}
vtq4 trim_q4 0 {vdd*bit(code_q, 4)}

* DIVIDER AND LOADS
xdut tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n trim_i0 trim_i1 trim_i2 trim_i3 trim_i4
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 ibias_dut vdd 0 div_iq
cser_ip clk_i_p 0 60f
cser_in clk_i_n 0 60f
cser_qp clk_q_p 0 60f
cser_qn clk_q_n 0 60f
xnext div_p div_n next_p next_n ibias_next vdd 0 cml_div2
cnext_p next_p 0 10f
cnext_n next_n 0 10f

* Both dividers start from a small imbalance, as noise would give them.
.ic v(xdut.q_p)=1.0 v(xdut.q_n)=0.9 v(xnext.slave_p)=1.0 v(xnext.slave_n)=0.9

.option method=trap
* The shunt keeps the first Newton step of the rppd model from going singular on nodes that only
* rppd and MIM reach; 1 TOhm changes nothing else.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
let tmax = 1/(50*tank_frequency)
tran 0.1p $&run_stop 0 $&tmax
wrdata outputs.txt v(clk_i_p) v(clk_i_n) v(clk_q_p) v(clk_q_n)
rusage all
.endc

.end
