cml_div2 input range with a second stage as load
* cells: cml_div2
.csparam vsupply={vdd}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vmeter vdd vdd_dut 0
ibias_dut vdd_dut ibias_dut 50u
ibias_next vdd ibias_next 50u

* CML SOURCE
* A div_iq latch output at slow: 0.36 V differential peak around vdd - 0.4 V, behind its 445 Ohm load.
vin_p src_p 0 sin({vdd-0.4} 0.18 3.84e9 0 0 0)
vin_n src_n 0 sin({vdd-0.4} 0.18 3.84e9 0 0 180)
xrin_p src_p in_p 0 rppd w=1u l=1.45u b=0
xrin_n src_n in_n 0 rppd w=1u l=1.45u b=0

* DIVIDER CHAIN
xdut in_p in_n out_p out_n ibias_dut vdd_dut 0 cml_div2
xnext out_p out_n next_p next_n ibias_next vdd 0 cml_div2
cnext_p next_p 0 10f
cnext_n next_n 0 10f

* Both dividers start from a small imbalance, as noise would give them.
.ic v(xdut.slave_p)=1.0 v(xdut.slave_n)=0.9 v(xnext.slave_p)=1.0 v(xnext.slave_n)=0.9

.option method=trap
* The shunt keeps the first Newton step of the rppd model from going singular on nodes that only
* rppd and MIM reach; 1 TOhm changes nothing else.
.option rshunt=1e12

.control
let vs = vsupply
let tstop = 9e-9
let window = 5e-9
let amp_full = 0.36

* CASES
* Range at the full swing, then bisection on the swing at 3.84 and 4.2 GHz.
compose freqs values 2.5e9 3e9 3.5e9 3.84e9 4.2e9 4.6e9 5e9 6e9 7e9
let nrange = length(freqs)
let divides = vector(nrange)*0
compose sens_freqs values 3.84e9 4.2e9
let nsens = length(sens_freqs)
let nbisect = 6
let ncase = nrange + nsens*nbisect

let lo = 0
let hi = 0
let case = 0
while case < ncase

  * SET UP CASE
  if case < nrange
    let f = freqs[case]
    let amp = amp_full
  else
    let j = floor((case - nrange)/nbisect)
    let step = case - nrange - j*nbisect
    let f = sens_freqs[j]
    if step = 0
      let lo = 0
      let hi = amp_full
    end
    let amp = (lo + hi)/2
  end
  let half = amp/2
  let cm = vs - 0.4
  let mhz = floor(f/1e6 + 0.5)
  alter @vin_p[sin] = [ $&cm $&half $&f 0 0 0 ]
  alter @vin_n[sin] = [ $&cm $&half $&f 0 0 180 ]

  * SIMULATE
  let tmax = 1/(50*f)
  tran 0.1p $&tstop 0 $&tmax

  * CHECK DIVISION
  * Each window holds a whole number of that stage's output periods ending at tstop. The output must
  * cross upward that many times or one fewer inside it, with a mean period within 0.5 % of nominal.
  * The second stage's clock coupling is still settling, which alone moves its period by 0.15 %.
  let npts = length(time)
  let last = npts - 1
  let before = npts - 2
  let diff_out = v(out_p) - v(out_n)
  let diff_next = v(next_p) - v(next_n)
  let ok = 1
  let ok2 = 1
  let stage = 1
  foreach out diff_out diff_next
    let period = 2*stage/f
    let nper = floor(window/period)
    let start = tstop - nper*period
    let inside = time[0,$&before] ge start
    let above = $out ge 0
    let rises = floor(mean(((above[1,$&last] - above[0,$&before]) gt 0.5)*inside)*last + 0.5)
    let counted = (rises ge nper - 1)*(rises le nper)
    if counted
      let kth = nper - 1
      meas tran first_rise when $out=0 rise=1 from=$&start
      meas tran last_rise when $out=0 rise=$&kth from=$&start
      let counted = abs((last_rise - first_rise)/(period*(kth - 1)) - 1) lt 5e-3
    end
    meas tran top max $out from=$&start to=$&tstop
    meas tran bottom min $out from=$&start to=$&tstop
    if stage = 1
      let ok = counted*((top - bottom)/2 gt 0.1)
      let swing = (top - bottom)/2
      let t0 = start
    else
      let ok2 = counted*((top - bottom)/2 gt 0.1)
      let swing2 = (top - bottom)/2
    end
    let stage = stage + 1
  end
  meas tran idd avg i(vmeter) from=$&t0 to=$&tstop

  * DUTY
  let duty = 0
  if ok
    meas tran rise1 when diff_out=0 rise=1 from=$&t0
    meas tran fall1 when diff_out=0 fall=1 from=rise1
    meas tran rise2 when diff_out=0 rise=2 from=$&t0
    let duty = 100*(fall1 - rise1)/(rise2 - rise1)
  end
  set ok_s = "$&ok"
  set ok2_s = "$&ok2"
  set mhz_s = "$&mhz"
  set swing_s = "$&swing"
  set swing2_s = "$&swing2"
  set duty_s = "$&duty"
  set idd_s = "$&idd"
  destroy all

  * REPORT
  if case < nrange
    let divides[case] = $ok_s
    if (mhz = 3500) | (mhz = 3840) | (mhz = 4200)
      let swing_mv = 1000*$swing_s
      let next_swing_mv = 1000*$swing2_s
      echo "divides_{$mhz_s}mhz = $ok_s"
      echo "next_divides_{$mhz_s}mhz = $ok2_s"
      echo "swing_mv_{$mhz_s}mhz = $&swing_mv"
      echo "next_swing_mv_{$mhz_s}mhz = $&next_swing_mv"
    end
    if mhz = 3840
      let idd_ma = 1000*$idd_s
      let power_mw = idd_ma*vs
      echo "duty_pct = $duty_s"
      echo "idd_ma = $&idd_ma"
      echo "power_mw = $&power_mw"
    end
  else
    if $ok_s
      let hi = amp
    else
      let lo = amp
    end
    if step = nbisect - 1
      let least_mv = 1000*hi
      echo "least_amp_mv_{$mhz_s}mhz = $&least_mv"
    end
  end
  let case = case + 1
end

* DIVIDED RANGE
* The range is the run of dividing frequencies that contains 3.84 GHz.
let index = 3
let fmin_ghz = 0
let fmax_ghz = 0
if divides[index]
  let low = index
  while (low > 0)
    if divides[low - 1] = 0
      break
    end
    let low = low - 1
  end
  let high = index
  while (high < nrange - 1)
    if divides[high + 1] = 0
      break
    end
    let high = high + 1
  end
  let fmin_ghz = freqs[low]/1e9
  let fmax_ghz = freqs[high]/1e9
end
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
