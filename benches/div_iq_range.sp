div_iq input range, sensitivity, I/Q spacing and duty trim
* cells: div_iq cml_div2
.csparam vsupply={vdd}

* full=1 runs every case. The model bench sets 0 and runs only what it reads or prints from here: the
* duty and trim at 7.68 GHz and the divided range.
.param full=1
.csparam full_run={full}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vmeter vdd vdd_dut 0
ibias_dut vdd_dut ibias_dut 50u
ibias_next vdd ibias_next 50u

* TANK MODEL
* The VCO's swing is measured with div_iq on the tank, so the drive sets that swing at div_iq's port.
* A resistive source of the tank's size would lose a third of it to div_iq's capacitive load, which
* the real tank tunes out; about 15 Ohm keeps the port within 2 % of the source.
vtank_p src_p 0 sin({vdd} 0.245 7.68e9 0 0 0)
vtank_n src_n 0 sin({vdd} 0.245 7.68e9 0 0 180)
xrtank_p src_p tank_p 0 rppd w=20u l=0.9u b=0
xrtank_n src_n tank_n 0 rppd w=20u l=0.9u b=0

* TRIM CODES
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

* DIVIDER AND LOADS
xdut tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n trim_i0 trim_i1 trim_i2 trim_i3 trim_i4
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 ibias_dut vdd_dut 0 div_iq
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
let vs = vsupply
let window = 1.5e-9
* Full drive is 70 % of the least differential peak that the VCO gives at slow (0.51 V in band 0 at
* 0.35 V, with the coil's temperature coefficients and the extracted div_iq on the tank).
let amp_full = 0.36

* CASES
* Range: divides at full amplitude on a grid of frequencies. The five whose figures are printed run
* first, 7.68 GHz alone when full=0. The range is the run of dividing frequencies that contains
* 7.68 GHz, and each of its ends is then found by bisection on the grid, which takes it that a
* frequency between two dividing ones divides too.
compose freqs values 4e9 5e9 6e9 6.5e9 7e9 7.24e9 7.68e9 8.14e9 8.4e9 9e9 9.5e9 10e9 11e9 12e9
let nrange = length(freqs)
let centre = 6
let divides = vector(nrange)*0 - 1
compose listed values 4 5 6 7 8
let nlisted = length(listed)
if full_run = 0
  let nlisted = 1
end
* Sensitivity: bisection on the differential peak amplitude.
compose sens_freqs values 6.5e9 7.24e9 7.68e9 8.14e9 9.5e9
let nsens = length(sens_freqs)
let nbisect = 6
* Trim: codes 0 and 31 on both buffers at 7.68 GHz, then free running.

* STAGES: 0 listed, 1 lower end, 2 upper end, 3 sensitivity, 4 code 0, 5 code 31, 6 free running
let stage = 0
let position = 0
let low_pass = centre
let low_fail = -1
let high_pass = centre
let high_fail = nrange
let index = 0
let sens_case = 0
let lo = 0
let hi = 0
let duty_code0_i = 0
let duty_code0_q = 0
let cases = 0
while stage < 7

  * PICK THE NEXT CASE
  let run = 0
  let code = 16
  let tstop = 7e-9
  let amp = amp_full
  let f = 7.68e9
  if stage = 0
    if position < nlisted
      let index = centre
      if full_run
        let index = listed[position]
      end
      let f = freqs[index]
      let position = position + 1
      let run = 1
    else
      let stage = 1
      if divides[centre] = 1
        while low_pass > 0
          if divides[low_pass - 1] = 1
            let low_pass = low_pass - 1
          else
            break
          end
        end
        if low_pass > 0
          if divides[low_pass - 1] = 0
            let low_fail = low_pass - 1
          end
        end
        while high_pass < nrange - 1
          if divides[high_pass + 1] = 1
            let high_pass = high_pass + 1
          else
            break
          end
        end
        if high_pass < nrange - 1
          if divides[high_pass + 1] = 0
            let high_fail = high_pass + 1
          end
        end
      else
        let stage = 3
      end
    end
  end
  if stage = 1
    if low_pass - low_fail > 1
      let index = floor((low_pass + low_fail)/2)
      let f = freqs[index]
      let run = 1
    else
      let stage = 2
    end
  end
  if stage = 2
    if high_fail - high_pass > 1
      let index = floor((high_pass + high_fail)/2)
      let f = freqs[index]
      let run = 1
    else
      let stage = 3
    end
  end
  if stage = 3
    if full_run = 0
      let stage = 4
    end
  end
  if stage = 3
    if sens_case < nsens*nbisect
      let j = floor(sens_case/nbisect)
      let step = sens_case - j*nbisect
      let f = sens_freqs[j]
      if step = 0
        let lo = 0
        let hi = amp_full
      end
      let amp = (lo + hi)/2
      let tstop = 4e-9
      let run = 1
    else
      let stage = 4
    end
  end
  if stage = 4
    let code = 0
    let run = 1
  end
  if stage = 5
    let code = 31
    let run = 1
  end
  if stage = 6
    let amp = 0
    let run = 1
  end

  if run
    let half = amp/2
    let mhz = floor(f/1e6 + 0.5)
    alter @vtank_p[sin] = [ $&vs $&half $&f 0 0 0 ]
    alter @vtank_n[sin] = [ $&vs $&half $&f 0 0 180 ]
    let bit = 0
    foreach name vti0 vti1 vti2 vti3 vti4 vtq0 vtq1 vtq2 vtq3 vtq4
      let level = vs*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
      alter $name dc = $&level
      let bit = bit + 1
      if bit = 5
        let bit = 0
      end
    end

    * SIMULATE
    let tmax = 1/(50*f)
    tran 0.1p $&tstop 0 $&tmax
    let cases = cases + 1

    * CHECK DIVISION
    * The window holds a whole number of output periods ending at tstop. Every output must cross upward
    * nper or nper - 1 times inside it. The latch outputs must also keep a mean period within 0.1 % of
    * twice the input period; the buffer outputs are spared that test while their coupling settles.
    let nper = floor(window*f/2)
    let t0 = tstop - nper*2/f
    let npts = length(time)
    let last = npts - 1
    let before = npts - 2
    let inside = time[0,$&before] ge t0
    let diff_i = v(clk_i_p) - v(clk_i_n)
    let diff_q = v(clk_q_p) - v(clk_q_n)
    let diff_div = v(div_p) - v(div_n)
    let diff_latch_q = v(xdut.q_p) - v(xdut.q_n)
    let ok = 1
    foreach out diff_div diff_latch_q diff_i diff_q
      let above = $out ge 0
      let rises = floor(mean(((above[1,$&last] - above[0,$&before]) gt 0.5)*inside)*last + 0.5)
      let ok = ok*(rises ge nper - 1)*(rises le nper)
    end
    if ok
      let kth = nper - 1
      foreach out diff_div diff_latch_q
        meas tran first_rise when $out=0 rise=1 from=$&t0
        meas tran last_rise when $out=0 rise=$&kth from=$&t0
        let ok = ok*(abs((last_rise - first_rise)*f/(2*(kth - 1)) - 1) lt 1e-3)
      end
    end

    * FREE RUNNING
    let free_ghz = 0
    if stage = 6
      let above = diff_div ge 0
      let rises = floor(mean(((above[1,$&last] - above[0,$&before]) gt 0.5)*inside)*last + 0.5)
      if rises ge 3
        meas tran first_rise when diff_div=0 rise=1 from=$&t0
        meas tran last_rise when diff_div=0 rise=$&rises from=$&t0
        let free_ghz = (rises - 1)/(last_rise - first_rise)/1e9
      end
    end

    * SWING AND CURRENT
    meas tran top_i max diff_i from=$&t0 to=$&tstop
    meas tran bottom_i min diff_i from=$&t0 to=$&tstop
    meas tran top_div max diff_div from=$&t0 to=$&tstop
    meas tran bottom_div min diff_div from=$&t0 to=$&tstop
    meas tran idd avg i(vmeter) from=$&t0 to=$&tstop
    let swing_i = (top_i - bottom_i)/2
    let swing_div = (top_div - bottom_div)/2
    let ok = ok*(swing_div gt 0.1)*(swing_i gt 0.1)
    let free_ghz = free_ghz*(swing_div gt 0.1)

    * SPACING AND DUTY
    * Q must follow I by a quarter of the output period; both are averaged over two cycles.
    let spacing_error = 0
    let duty_i = 0
    let duty_q = 0
    if ok
      meas tran rise_i1 when diff_i=0 rise=1 from=$&t0
      meas tran rise_q1 when diff_q=0 rise=1 from=rise_i1
      meas tran fall_i1 when diff_i=0 fall=1 from=rise_i1
      meas tran rise_i2 when diff_i=0 rise=2 from=$&t0
      meas tran rise_q2 when diff_q=0 rise=1 from=rise_i2
      meas tran fall_q1 when diff_q=0 fall=1 from=rise_q1
      meas tran rise_q3 when diff_q=0 rise=2 from=rise_i1
      let spacing_error = ((rise_q1 - rise_i1) + (rise_q2 - rise_i2))/2 - 1/(2*f)
      let duty_i = 100*(fall_i1 - rise_i1)/(rise_i2 - rise_i1)
      let duty_q = 100*(fall_q1 - rise_q1)/(rise_q3 - rise_q1)
    end
    set ok_s = "$&ok"
    set mhz_s = "$&mhz"
    set swing_i_s = "$&swing_i"
    set swing_div_s = "$&swing_div"
    set spacing_s = "$&spacing_error"
    set duty_i_s = "$&duty_i"
    set duty_q_s = "$&duty_q"
    set idd_s = "$&idd"
    set free_s = "$&free_ghz"
    destroy all

    * REPORT
    if stage < 3
      let divides[index] = $ok_s
      if stage = 1
        if $ok_s
          let low_pass = index
        else
          let low_fail = index
        end
      end
      if stage = 2
        if $ok_s
          let high_pass = index
        else
          let high_fail = index
        end
      end
      if (mhz = 7000) | (mhz = 7240) | (mhz = 7680) | (mhz = 8140) | (mhz = 8400)
        let swing_mv = 1000*$swing_i_s
        let div_swing_mv = 1000*$swing_div_s
        let spacing_ps = 1e12*$spacing_s
        echo "divides_{$mhz_s}mhz = $ok_s"
        echo "swing_mv_{$mhz_s}mhz = $&swing_mv"
        echo "div_swing_mv_{$mhz_s}mhz = $&div_swing_mv"
        echo "spacing_error_ps_{$mhz_s}mhz = $&spacing_ps"
      end
      if mhz = 7680
        let idd_ma = 1000*$idd_s
        let power_mw = idd_ma*vs
        echo "duty_i_pct = $duty_i_s"
        echo "duty_q_pct = $duty_q_s"
        echo "idd_ma = $&idd_ma"
        echo "power_mw = $&power_mw"
      end
    end
    if stage = 3
      if $ok_s
        let hi = amp
      else
        let lo = amp
      end
      if step = nbisect - 1
        let least_mv = 1000*hi
        echo "least_amp_mv_{$mhz_s}mhz = $&least_mv"
      end
      let sens_case = sens_case + 1
    end
    if stage = 4
      let duty_code0_i = $duty_i_s
      let duty_code0_q = $duty_q_s
      let stage = 5
    else
      if stage = 5
        let trim_step_i = ($duty_i_s - duty_code0_i)/31
        let trim_step_q = ($duty_q_s - duty_code0_q)/31
        let range_i = $duty_i_s - duty_code0_i
        echo "trim_step_i_pct = $&trim_step_i"
        echo "trim_step_q_pct = $&trim_step_q"
        echo "trim_range_i_pct = $&range_i"
        let stage = 6
        if full_run = 0
          let stage = 7
        end
      else
        if stage = 6
          echo "free_running_ghz = $free_s"
          let stage = 7
        end
      end
    end
  end
end

* DIVIDED RANGE
let fmin_ghz = 0
let fmax_ghz = 0
if divides[centre] = 1
  let fmin_ghz = freqs[low_pass]/1e9
  let fmax_ghz = freqs[high_pass]/1e9
end
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "cases = $&cases"
.endc

.end
