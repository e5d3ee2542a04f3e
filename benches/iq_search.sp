Closed duty-trim search of the sequencer on div_iq with bias, next divider and both duty detectors
* cells: bias div_iq cml_div2 duty_detector sg13g2_inv_1 sg13g2_nor2_1

.param code_start=16
.param cycle=8.333n
.param settle=6
.param lead=16.667n
.param amp=0.36    ; V differential peak at the port, 70 % of the least VCO swing at slow (0.51 V)
.param f_in=7.68e9
.func bit(code, index) {floor(code/2^index + 1e-6) - 2*floor(code/2^(index + 1) + 1e-6)}
.csparam vsupply={vdd}
.csparam clock_cycle={cycle}
.csparam settle_cycles={settle}
.csparam lead_time={lead}
.csparam tank_frequency={f_in}

* SUPPLY
vsup vdd 0 {vdd}

* BIAS
ven en 0 {vdd}
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd 0 bias
* The outputs that feed other blocks on the chip end in resistors near a diode's voltage.
rl_vco ivco 0 8k
rl_div2 idiv2 0 8k
rl_c2c ic2c 0 8k
rl_pump ipump 0 8k

* TANK MODEL
* The VCO's swing is measured with div_iq on the tank, so the drive sets that swing at div_iq's port.
* A resistive source of the tank's size would lose a third of it to div_iq's capacitive load, which
* the real tank tunes out; about 15 Ohm keeps the port within 2 % of the source.
vtank_p src_p 0 sin({vdd} {amp/2} {f_in} 0 0 0)
vtank_n src_n 0 sin({vdd} {amp/2} {f_in} 0 0 180)
xrtank_p src_p tank_p 0 rppd w=20u l=0.9u b=0
xrtank_n src_n tank_n 0 rppd w=20u l=0.9u b=0

* TRIM CODES
* The search sets them at each of its stops.
vti0 trim_i0 0 {vdd*bit(code_start, 0)}
vti1 trim_i1 0 {vdd*bit(code_start, 1)}
vti2 trim_i2 0 {vdd*bit(code_start, 2)}
vti3 trim_i3 0 {vdd*bit(code_start, 3)}
vti4 trim_i4 0 {vdd*bit(code_start, 4)}
vtq0 trim_q0 0 {vdd*bit(code_start, 0)}
vtq1 trim_q1 0 {vdd*bit(code_start, 1)}
vtq2 trim_q2 0 {vdd*bit(code_start, 2)}
vtq3 trim_q3 0 {vdd*bit(code_start, 3)}
vtq4 trim_q4 0 {vdd*bit(code_start, 4)}

* DIVIDER AND LOADS
xdut tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n trim_i0 trim_i1 trim_i2 trim_i3 trim_i4
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 idiq vdd 0 div_iq
cser_ip clk_i_p 0 60f
cser_in clk_i_n 0 60f
cser_qp clk_q_p 0 60f
cser_qn clk_q_n 0 60f
xnext div_p div_n next_p next_n idiv1 vdd 0 cml_div2
cnext_p next_p 0 10f
cnext_n next_n 0 10f

* DETECTORS, CLOCK AND SWAP
* As the sequencer and its registers do: a decision lasts settle + 4 cycles, its trial code reaches the
* DAC after cycle 2, det_clk is high in cycle settle + 1, and the swap rises as the fifth decision ends.
vclk_src clk_src 0 pulse({vdd} 0 {lead + settle*cycle} 100p 100p {cycle - 100p} {(settle + 4)*cycle})
xclk_drv det_clk clk_src vdd 0 sg13g2_inv_1
vswap_src swap_src 0 pwl(0 {vdd} {lead + 5*(settle + 4)*cycle} {vdd} {lead + 5*(settle + 4)*cycle + 100p} 0)
xswap_drv swap swap_src vdd 0 sg13g2_inv_1
xdd_i clk_i_p clk_i_n swap det_clk duty_i vdd 0 duty_detector
xdd_q clk_q_p clk_q_n swap det_clk duty_q vdd 0 duty_detector
xload_i duty_i_load duty_i vdd 0 sg13g2_inv_1
xload_q duty_q_load duty_q vdd 0 sg13g2_inv_1

* FORCING SWITCHES
* Open here. They stay so that the netlist is the one of the short runs, whose operating point is
* compared with this one's.
vforce_ia force_ia 0 {vdd/2}
vforce_ib force_ib 0 {vdd/2}
vforce_qa force_qa 0 {vdd/2}
vforce_qb force_qb 0 {vdd/2}
rforce_ia xdd_i.average_a force_ia 1e12
rforce_ib xdd_i.average_b force_ib 1e12
rforce_qa xdd_q.average_a force_qa 1e12
rforce_qb xdd_q.average_b force_qb 1e12

* Both dividers start from a small imbalance, as noise would give them.
.ic v(xdut.q_p)=1.0 v(xdut.q_n)=0.9 v(xnext.slave_p)=1.0 v(xnext.slave_n)=0.9

.option method=trap
* The shunt keeps the first Newton step of the rppd model from going singular on nodes that only
* rppd and MIM reach; 1 TOhm changes nothing else.
.option rshunt=1e12

.control
let vs = vsupply
let decision_cycles = settle_cycles + 4

* MISMATCH CHECK
* Nodes that no trim code moves, printed so that two runs of one sample can be compared.
op
let check_bias_core = v(xbias.core)
let check_bias_gate = v(xbias.vr_gate)
let check_bias_nbias = v(xbias.nbias)
let check_idiq = v(idiq)
let check_idiv1 = v(idiv1)
let check_master_tail = v(xdut.mtrack)
let check_slave_tail = v(xdut.strack)
set numdgt = 12
print check_bias_core check_bias_gate check_bias_nbias check_idiq check_idiv1 check_master_tail check_slave_tail
set numdgt = 6
destroy all


* STOPS
* Each trial code reaches the DAC one cycle after its decision starts, which is when the previous
* decision is taken here. The comparator's latch holds that decision until its next clock.
let stop_index = 1
while stop_index < 10
  let stop_time = lead_time + (2 + stop_index*decision_cycles)*clock_cycle
  stop when time = $&stop_time
  let stop_index = stop_index + 1
end
let run_stop = lead_time + 10*decision_cycles*clock_cycle

* SEARCH
let code_i = 0
let code_q = 0
let trial_i = 16
let trial_q = 16
let swapped = 0
let bit = 4
let decision = 0
let tmax = 1/(50*tank_frequency)
tran 0.1p $&run_stop 0 $&tmax
while decision < 10
  let last = length(time) - 1
  let out_i = v(duty_i)[$&last] gt vs/2
  let out_q = v(duty_q)[$&last] gt vs/2
  let now_ns = time[$&last]*1e9
  echo "decision $&decision at $&now_ns ns: trial $&trial_i $&trial_q, outputs $&out_i $&out_q"
  if abs(out_i - swapped) > 0.5
    let code_i = trial_i
  end
  if abs(out_q - swapped) > 0.5
    let code_q = trial_q
  end
  let bit = bit - 1
  if decision = 4
    let straight_i = code_i
    let straight_q = code_q
    let code_i = 0
    let code_q = 0
    let swapped = 1
    let bit = 4
  end
  let decision = decision + 1
  if decision < 10
    let trial_i = code_i + 2^bit
    let trial_q = code_q + 2^bit
    let index = 0
    foreach name vti0 vti1 vti2 vti3 vti4
      let level = vs*(floor(trial_i/2^index + 1e-6) - 2*floor(trial_i/2^(index + 1) + 1e-6))
      alter $name dc = $&level
      let index = index + 1
    end
    let index = 0
    foreach name vtq0 vtq1 vtq2 vtq3 vtq4
      let level = vs*(floor(trial_q/2^index + 1e-6) - 2*floor(trial_q/2^(index + 1) + 1e-6))
      alter $name dc = $&level
      let index = index + 1
    end
    resume
  end
end
let kept_i = floor((straight_i + code_i + 1)/2)
let kept_q = floor((straight_q + code_q + 1)/2)
echo "search_code_i_straight = $&straight_i"
echo "search_code_q_straight = $&straight_q"
echo "search_code_i_swapped = $&code_i"
echo "search_code_q_swapped = $&code_q"
echo "search_code_i = $&kept_i"
echo "search_code_q = $&kept_q"
rusage all
.endc

.end
