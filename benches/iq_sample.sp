div_iq with bias, next divider and both duty detectors: duty at three codes and the detector thresholds
* cells: bias div_iq cml_div2 duty_detector sg13g2_inv_1 sg13g2_nor2_1

.param code_start=16
.param code_first_i=16
.param code_first_q=16
.param code_second_i=8
.param code_second_q=8
.param code_third_i=24
.param code_third_q=24
.param t_first=6n
.param t_second=9n
.param tstop=12n
.param common_stop={t_first}
.param steps=30       ; time points a tank period at most
.param amp=0.36    ; V differential peak at the port, 70 % of the least VCO swing at slow (0.51 V)
.param f_in=7.68e9
.param clock=8.333n
.param bisections=7
.param span=0.04
.param code_edge=20p
.param kick_current=100u
.param clamp_r=400
.param clamp_l=100n
.func bit(code, index) {floor(code/2^index + 1e-6) - 2*floor(code/2^(index + 1) + 1e-6)}
.csparam vsupply={vdd}
.csparam bisection_count={bisections}
.csparam threshold_span={span}
.csparam clock_period={clock}
.csparam tank_peak={amp/2}
.csparam tank_frequency={f_in}
.csparam run_stop={tstop}
.csparam common_start={common_stop - 1n}
.csparam common_stop={common_stop}
.csparam steps_per_period={steps}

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
* Three codes in turn on each buffer, each bit changing over code_edge. The operating point of the
* mismatch check takes code_start (the DC value) and the transient starts at the first code.
vti0 trim_i0 0 dc {vdd*bit(code_start, 0)} pwl(0 {vdd*bit(code_first_i, 0)} {t_first} {vdd*bit(code_first_i, 0)} {t_first + code_edge} {vdd*bit(code_second_i, 0)} {t_second} {vdd*bit(code_second_i, 0)} {t_second + code_edge} {vdd*bit(code_third_i, 0)})
vti1 trim_i1 0 dc {vdd*bit(code_start, 1)} pwl(0 {vdd*bit(code_first_i, 1)} {t_first} {vdd*bit(code_first_i, 1)} {t_first + code_edge} {vdd*bit(code_second_i, 1)} {t_second} {vdd*bit(code_second_i, 1)} {t_second + code_edge} {vdd*bit(code_third_i, 1)})
vti2 trim_i2 0 dc {vdd*bit(code_start, 2)} pwl(0 {vdd*bit(code_first_i, 2)} {t_first} {vdd*bit(code_first_i, 2)} {t_first + code_edge} {vdd*bit(code_second_i, 2)} {t_second} {vdd*bit(code_second_i, 2)} {t_second + code_edge} {vdd*bit(code_third_i, 2)})
vti3 trim_i3 0 dc {vdd*bit(code_start, 3)} pwl(0 {vdd*bit(code_first_i, 3)} {t_first} {vdd*bit(code_first_i, 3)} {t_first + code_edge} {vdd*bit(code_second_i, 3)} {t_second} {vdd*bit(code_second_i, 3)} {t_second + code_edge} {vdd*bit(code_third_i, 3)})
vti4 trim_i4 0 dc {vdd*bit(code_start, 4)} pwl(0 {vdd*bit(code_first_i, 4)} {t_first} {vdd*bit(code_first_i, 4)} {t_first + code_edge} {vdd*bit(code_second_i, 4)} {t_second} {vdd*bit(code_second_i, 4)} {t_second + code_edge} {vdd*bit(code_third_i, 4)})
vtq0 trim_q0 0 dc {vdd*bit(code_start, 0)} pwl(0 {vdd*bit(code_first_q, 0)} {t_first} {vdd*bit(code_first_q, 0)} {t_first + code_edge} {vdd*bit(code_second_q, 0)} {t_second} {vdd*bit(code_second_q, 0)} {t_second + code_edge} {vdd*bit(code_third_q, 0)})
vtq1 trim_q1 0 dc {vdd*bit(code_start, 1)} pwl(0 {vdd*bit(code_first_q, 1)} {t_first} {vdd*bit(code_first_q, 1)} {t_first + code_edge} {vdd*bit(code_second_q, 1)} {t_second} {vdd*bit(code_second_q, 1)} {t_second + code_edge} {vdd*bit(code_third_q, 1)})
vtq2 trim_q2 0 dc {vdd*bit(code_start, 2)} pwl(0 {vdd*bit(code_first_q, 2)} {t_first} {vdd*bit(code_first_q, 2)} {t_first + code_edge} {vdd*bit(code_second_q, 2)} {t_second} {vdd*bit(code_second_q, 2)} {t_second + code_edge} {vdd*bit(code_third_q, 2)})
vtq3 trim_q3 0 dc {vdd*bit(code_start, 3)} pwl(0 {vdd*bit(code_first_q, 3)} {t_first} {vdd*bit(code_first_q, 3)} {t_first + code_edge} {vdd*bit(code_second_q, 3)} {t_second} {vdd*bit(code_second_q, 3)} {t_second + code_edge} {vdd*bit(code_third_q, 3)})
vtq4 trim_q4 0 dc {vdd*bit(code_start, 4)} pwl(0 {vdd*bit(code_first_q, 4)} {t_first} {vdd*bit(code_first_q, 4)} {t_first + code_edge} {vdd*bit(code_second_q, 4)} {t_second} {vdd*bit(code_second_q, 4)} {t_second + code_edge} {vdd*bit(code_third_q, 4)})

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
* The clock input idles high, so the comparators stay precharged until a threshold run clocks them.
vclk_src clk_src 0 pulse({vdd} {vdd} 0 100p 100p {clock/2 - 100p} {clock})
xclk_drv det_clk clk_src vdd 0 sg13g2_inv_1
vswap_src swap_src 0 {vdd}
xswap_drv swap swap_src vdd 0 sg13g2_inv_1
xdd_i clk_i_p clk_i_n swap det_clk duty_i vdd 0 duty_detector
xdd_q clk_q_p clk_q_n swap det_clk duty_q vdd 0 duty_detector
xload_i duty_i_load duty_i vdd 0 sg13g2_inv_1
xload_q duty_q_load duty_q vdd 0 sg13g2_inv_1

* FORCING SWITCHES
* Bench only: they hold the averaging nodes during the threshold runs and are open (1 TOhm) otherwise.
vforce_ia force_ia 0 {vdd/2}
vforce_ib force_ib 0 {vdd/2}
vforce_qa force_qa 0 {vdd/2}
vforce_qb force_qb 0 {vdd/2}
rforce_ia xdd_i.average_a force_ia 1e12
rforce_ib xdd_i.average_b force_ib 1e12
rforce_qa xdd_q.average_a force_qa 1e12
rforce_qb xdd_q.average_b force_qb 1e12

* START
* Bench only, and idle in the mismatch check's operating point (DC value 0). At the transient's
* operating point both div_iq latches are held balanced, so that the coupling capacitors on their
* outputs start near their running charge. From a resolved latch the outputs were still 1 mV off
* after 12 ns. The balance lets go at 2 ps, and a 2 fC kick on the slave starts the division at once,
* where a balanced divider can idle for 3 ns.
vstart start 0 dc 0 pwl(0 1 1p 1 2p 0)
bbalance_master div_p div_n i=v(start)*v(div_p, div_n)
bbalance_slave xdut.q_p xdut.q_n i=v(start)*v(xdut.q_p, xdut.q_n)
ikick xdut.q_n xdut.q_p dc 0 pwl(0 0 2p 0 3p {kick_current} 22p {kick_current} 23p 0)
* The next divider starts from a small imbalance, as noise would give it.
.ic v(xnext.slave_p)=1.0 v(xnext.slave_n)=0.9

* BIAS CLAMPS
* Bench only, and idle in the mismatch check. The bias nodes of div_iq and cml_div2 have a pole of
* 8 to 10 ns at slow, which the start and every trim step excite. Each is held at its operating point
* through 400 Ohm at DC, and the 100 nH keeps the clamp off the clock frequencies. A node's running
* mean lies within 0.1 mV of its operating point, and a clamped run of 24 ns ends within 0.02 mV and
* 0.002 ps of an unclamped one of 30 ns.
vclamp_on clamp_on 0 dc 0 pwl(0 1 1 1)
bclamp_bias idiq clamp_bias_a i=v(clamp_on)*v(idiq, clamp_bias_a)/{clamp_r}
lclamp_bias clamp_bias_a clamp_bias_b {clamp_l}
vclamp_bias clamp_bias_b 0 dc 0
bclamp_next idiv1 clamp_next_a i=v(clamp_on)*v(idiv1, clamp_next_a)/{clamp_r}
lclamp_next clamp_next_a clamp_next_b {clamp_l}
vclamp_next clamp_next_b 0 dc 0

.option method=trap
* The shunt keeps the first Newton step of the rppd model from going singular on nodes that only
* rppd and MIM reach; 1 TOhm changes nothing else.
.option rshunt=1e12

.control
let vs = vsupply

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
alter vclamp_bias dc = $&check_idiq
alter vclamp_next dc = $&check_idiv1
destroy all

* DIVIDER RUN
set wr_singlescale
set wr_vecnames
option numdgt=12
let tmax = 1/(steps_per_period*tank_frequency)
tran 0.1p $&run_stop 0 $&tmax
wrdata outputs.txt v(clk_i_p) v(clk_i_n) v(clk_q_p) v(clk_q_n)
meas tran mean_ip avg v(clk_i_p) from=$&common_start to=$&common_stop
meas tran mean_in avg v(clk_i_n) from=$&common_start to=$&common_stop
meas tran mean_qp avg v(clk_q_p) from=$&common_start to=$&common_stop
meas tran mean_qn avg v(clk_q_n) from=$&common_start to=$&common_stop
let common_i = (mean_ip + mean_in)/2
let common_q = (mean_qp + mean_qn)/2
let points = length(time)
echo "divider_points = $&points"
set common_i_s = "$&common_i"
set common_q_s = "$&common_q"
destroy all
let common_i = $common_i_s
let common_q = $common_q_s

* THRESHOLDS
* With the bias off the divider outputs sit still, so a coarse step serves. The averaging nodes are held
* through 1 kOhm, which leaves the comparator's kickback to their capacitors, and each run starts from
* an operating point with the comparators precharged. The clock rises at 0.3 ns and falls at 3.4 ns,
* and the latched decision is read at 3.55 ns. At slow the comparator takes up to 3 ns for an input
* 0.2 mV from its flip point. Read at 2.4 ns, such a comparator had not decided and read as low, and
* flip points moved by 1.2 mV. A decision at neither rail is counted and fails the bench.
* The straight search bisects the whole span. The swapped one starts from the straight result widened
* by one resolution step on each side, and bisects the whole span again only when either flip point
* lies outside that bracket.
if bisection_count > 0
  alter ven dc = 0
  alter @vtank_p[sin] = [ $&vs 0 $&tank_frequency 0 0 0 ]
  alter @vtank_n[sin] = [ $&vs 0 $&tank_frequency 0 0 180 ]
  alter @vclamp_on[pwl] = [ 0 0 1 0 ]
  alter @vstart[pwl] = [ 0 0 1p 0 2p 0 ]
  alter @ikick[pwl] = [ 0 0 2p 0 3p 0 22p 0 23p 0 ]
  let low_level = 0
  alter @vclk_src[pulse] = [ $&vs $&low_level 0.3n 100p 100p 3n 10n ]
  foreach name rforce_ia rforce_ib rforce_qa rforce_qb
    alter $name 1k
  end
  let undecided = 0
  let straight_low_i = 0
  let straight_high_i = 0
  let straight_low_q = 0
  let straight_high_q = 0
  let step_width = 2*threshold_span/2^bisection_count
  let pass = 0
  while pass < 3
    if pass = 0
      alter vswap_src dc = $&vs
      let low_i = -threshold_span
      let high_i = threshold_span
      let low_q = -threshold_span
      let high_q = threshold_span
      let steps = bisection_count
    end
    if pass = 1
      alter vswap_src dc = 0
      let low_i = straight_low_i - step_width
      let high_i = straight_high_i + step_width
      let low_q = straight_low_q - step_width
      let high_q = straight_high_q + step_width
      let steps = 2
    end
    if pass = 2
      let low_i = -threshold_span
      let high_i = threshold_span
      let low_q = -threshold_span
      let high_q = threshold_span
      let steps = bisection_count
    end
    let input_low_i = 0
    let input_high_i = 0
    let input_low_q = 0
    let input_high_q = 0
    let step = 0
    while step < steps
      let try_i = (low_i + high_i)/2
      let try_q = (low_q + high_q)/2
      let ia = common_i + try_i/2
      let ib = common_i - try_i/2
      let qa = common_q + try_q/2
      let qb = common_q - try_q/2
      alter vforce_ia dc = $&ia
      alter vforce_ib dc = $&ib
      alter vforce_qa dc = $&qa
      alter vforce_qb dc = $&qb
      tran 5p 3.6n 0 100p
      let forced_i = v(xdd_i.average_a) - v(xdd_i.average_b)
      let forced_q = v(xdd_q.average_a) - v(xdd_q.average_b)
      meas tran held_i find forced_i at=0.25n
      meas tran held_q find forced_q at=0.25n
      meas tran decision_i find v(duty_i) at=3.55n
      meas tran decision_q find v(duty_q) at=3.55n
      let undecided = undecided + (decision_i > 0.1*vs)*(decision_i < 0.9*vs)
      let undecided = undecided + (decision_q > 0.1*vs)*(decision_q < 0.9*vs)
      if decision_i > vs/2
        let high_i = try_i
        let input_high_i = held_i
      else
        let low_i = try_i
        let input_low_i = held_i
      end
      if decision_q > vs/2
        let high_q = try_q
        let input_high_q = held_q
      else
        let low_q = try_q
        let input_low_q = held_q
      end
      set input_low_i_s = "$&input_low_i"
      set input_high_i_s = "$&input_high_i"
      set input_low_q_s = "$&input_low_q"
      set input_high_q_s = "$&input_high_q"
      set low_i_s = "$&low_i"
      set high_i_s = "$&high_i"
      set low_q_s = "$&low_q"
      set high_q_s = "$&high_q"
      set undecided_s = "$&undecided"
      destroy all
      let input_low_i = $input_low_i_s
      let input_high_i = $input_high_i_s
      let input_low_q = $input_low_q_s
      let input_high_q = $input_high_q_s
      let low_i = $low_i_s
      let high_i = $high_i_s
      let low_q = $low_q_s
      let high_q = $high_q_s
      let undecided = $undecided_s
      let step = step + 1
    end

    * REPORT
    * The comparator input at the flip is the mean of the last held inputs on either side of it, each side
    * having been tried at least once; a side never tried leaves the search at the end of its span.
    let found_i = (input_low_i ne 0)*(input_high_i ne 0)
    let found_q = (input_low_q ne 0)*(input_high_q ne 0)
    let flip_i = 1000*(input_low_i + input_high_i)/2
    let flip_q = 1000*(input_low_q + input_high_q)/2
    let resolution = 1000*(high_i - low_i)
    if pass = 0
      echo "comparator_flip_i_straight_mv = $&flip_i"
      echo "comparator_flip_q_straight_mv = $&flip_q"
      echo "comparator_found_i_straight = $&found_i"
      echo "comparator_found_q_straight = $&found_q"
      echo "comparator_resolution_straight_mv = $&resolution"
      let straight_low_i = low_i
      let straight_high_i = high_i
      let straight_low_q = low_q
      let straight_high_q = high_q
      let pass = 1
    else
      echo "comparator_flip_i_swapped_mv = $&flip_i"
      echo "comparator_flip_q_swapped_mv = $&flip_q"
      echo "comparator_found_i_swapped = $&found_i"
      echo "comparator_found_q_swapped = $&found_q"
      echo "comparator_resolution_swapped_mv = $&resolution"
      if pass = 1
        if found_i*found_q = 1
          let pass = 3
        else
          echo "comparator_bracket_missed = 1"
          let pass = 2
        end
      else
        let pass = 3
      end
    end
  end
  echo "comparator_undecided = $&undecided"
end
rusage all
.endc

.end
