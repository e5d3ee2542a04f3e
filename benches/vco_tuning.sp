VCO tuning curves, Kvco and swing for every band, loaded by div_iq
* cells: vco coil div_iq
.csparam vsupply={vdd}
.param vtune=0.6 band=0
.param rate=0

* READ
* The model bench reads the bands first_band to last_band only, and with hold above 0 each of them
* at that one vctrl (the clamp's mid-rail); the figures below need all eight bands at every point.
.param hold=0
.param first_band=0
.param last_band=7
.csparam hold={hold}
.csparam first_band={first_band}
.csparam last_band={last_band}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias_vco vdd ibias_vco 50u
ibias_div vdd ibias_div 50u

* CONTROLS
vtune vctrl 0 {vtune}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrate rate 0 {vdd*rate}

* TANK
xcoil tank_p tank_n vdd coil
xdut tank_p tank_n vctrl band0 band1 band2 rate ibias_vco vdd 0 vco
cw_tank_p tank_p 0 8f  ; wire estimate, tank to div_iq, 60 um
cw_tank_n tank_n 0 8f  ; wire estimate, tank to div_iq, 60 um

* DIVIDER LOAD AT TRIM CODE 16
vtrim_off trim_off 0 0
vtrim_on trim_on 0 {vdd}
xdiv tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n
+ trim_off trim_off trim_off trim_off trim_on trim_off trim_off trim_off trim_off trim_on
+ ibias_div vdd 0 div_iq
cser_ip clk_i_p 0 60f
cser_in clk_i_n 0 60f
cser_qp clk_q_p 0 60f
cser_qn clk_q_n 0 60f
cnext_p div_p 0 60f
cnext_n div_n 0 60f

* START-UP KICK
* A 30 mV offset drives about 20 mA through each coil half at t = 0, so the tank
* starts near its final amplitude and settles within 1 ns.
.ic v(tank_p)={vdd+0.03} v(tank_n)={vdd-0.03} v(xdiv.q_p)=1.0 v(xdiv.q_n)=0.9

* The divider's dummy inputs have no DC path but their bias resistor, and at the
* fast corner the operating point starts on a singular matrix without this guess.
.nodeset v(xdiv.dummy_p)=0.6 v(xdiv.dummy_n)=0.6 v(ibias_div)=0.6

* The varactors' NQS charge nodes ring under plain trapezoidal steps and stop the
* run with a time step too small; xmu = 0.49 damps that ringing and costs the
* tank about 1 % of its swing at 2.4 ps steps.
.option method=trap xmu=0.49

.save v(tank_p) v(tank_n)

.control
let vs = vsupply
let tstart = 1e-9
let tstop = 2.4e-9
let tmax = 2.4e-12
let target = 7.68e9

* The frequency is read over 8 periods from 1 ns, which tstop holds down to 6.4 GHz. The varactor gates
* still settle there (3.5 ns) and the frequency still drifts down, so every point is read in the same
* window. Against 12 periods, Kvco moves by at most 0.5 % and a frequency by at most 0.4 MHz (tt, slow
* and fast).

* VCTRL POINTS
* Points are held in ascending order; 2*vdd/3 meets 0.80 V at tt and is then
* copied instead of run again. The points at 0.30 V and 0.85 V lie outside the
* compliance range and serve only the slope at its ends.
let npoint = 9
let points = vector(npoint)
let points[0] = 0.30
let points[1] = 0.35
let points[2] = vs/3
let points[3] = 0.45
let points[4] = vs/2
let points[5] = 0.70
let points[6] = 0.80
let points[7] = 2*vs/3
let points[8] = 0.85
let i_low = 1
let i_third = 2
let i_45 = 3
let i_half = 4
let i_70 = 5
let i_80 = 6
let i_two_thirds = 7
if points[7] < points[6]
  let points[6] = 2*vs/3
  let points[7] = 0.80
  let i_80 = 7
  let i_two_thirds = 6
end

let freq = vector(8*npoint)
let swing = vector(8*npoint)
echo "band vctrl_v freq_ghz swing_v" > tuning.txt
let full = (hold eq 0) & (first_band eq 0) & (last_band eq 7)
if hold > 0
  let points = vector(npoint)*0 + hold
end

* RUNS
* Every point starts from reset, since a second transient in one session starts
* from the state the first left behind and reads up to 30 MHz off.
let band = first_band
while band le last_band
  let k = 0
  while k < npoint
    let slot = band*npoint + k
    let vtune_now = points[k]
    let repeat = 0
    * lt, since ngspice takes a < in let for a redirection and leaves repeat empty
    if k > 0
      let repeat = abs(points[k] - points[k - 1]) lt 1e-6
    end
    if repeat
      let freq[slot] = freq[slot - 1]
      let swing[slot] = swing[slot - 1]
    else
      alterparam vtune = $&vtune_now
      alterparam band = $&band
      reset
      tran 1p $&tstop 0 $&tmax
      let vd = v(tank_p) - v(tank_n)
      meas tran t_first when vd=0 rise=1 td=$&tstart > /dev/null
      meas tran t_last when vd=0 rise=9 td=$&tstart > /dev/null
      meas tran vd_top max vd from=$&tstart to=$&tstop > /dev/null
      meas tran vd_bottom min vd from=$&tstart to=$&tstop > /dev/null
      set result = $curplot
      setplot const
      let freq[slot] = 8/({$result}.t_last - {$result}.t_first)
      let swing[slot] = ({$result}.vd_top - {$result}.vd_bottom)/2
      destroy $result
    end
    let f_ghz = freq[slot]/1e9
    let sw_v = swing[slot]
    echo "$&band $&vtune_now $&f_ghz $&sw_v" >> tuning.txt
    let k = k + 1
  end
  let band = band + 1
end

if full

* PER-BAND FIGURES
* Kvco at each end comes from the fixed pairs 0.35/0.45 V and 0.70/0.80 V, which
* stay apart at every supply.
let range_low = 1e12
let range_high = 0
let band = 0
while band < 8
  let base = band*npoint
  let f_lo = freq[base + i_low]/1e9
  let f_mid = freq[base + i_half]/1e9
  let f_hi = freq[base + i_80]/1e9
  let kvco_lo = (freq[base + i_45] - freq[base + i_low])/(points[i_45] - points[i_low])/1e6
  let kvco_hi = (freq[base + i_80] - freq[base + i_70])/(points[i_80] - points[i_70])/1e6
  let swing_mid = swing[base + i_half]
  echo "f{$&band}_lo = $&f_lo"
  echo "f{$&band}_mid = $&f_mid"
  echo "f{$&band}_hi = $&f_hi"
  echo "kvco{$&band}_lo = $&kvco_lo"
  echo "kvco{$&band}_hi = $&kvco_hi"
  echo "swing{$&band} = $&swing_mid"
  let k = 0
  while k < npoint
    if (points[k] ge 0.35 - 1e-6) & (points[k] le 0.80 + 1e-6)
      if freq[base + k] < range_low
        let range_low = freq[base + k]
      end
      if freq[base + k] > range_high
        let range_high = freq[base + k]
      end
    end
    let k = k + 1
  end
  let band = band + 1
end
let range_low_ghz = range_low/1e9
let range_high_ghz = range_high/1e9
echo "range_low_ghz = $&range_low_ghz"
echo "range_high_ghz = $&range_high_ghz"

* OVERLAP AND REACH
* Reach up is judged against the step to the band above and reach down against
* the step from the band below; the end bands use their only neighbour.
let overlap_least = 1e12
let reach_least = 1e12
let band = 0
while band < 8
  let base = band*npoint
  let up_from = band
  if band = 7
    let up_from = 6
  end
  let down_from = band - 1
  if band = 0
    let down_from = 0
  end
  let step_up = freq[(up_from + 1)*npoint + i_half] - freq[up_from*npoint + i_half]
  let step_down = freq[(down_from + 1)*npoint + i_half] - freq[down_from*npoint + i_half]
  let reach_up = (freq[base + i_two_thirds] - freq[base + i_half])/step_up
  let reach_down = (freq[base + i_half] - freq[base + i_third])/step_down
  if reach_up < reach_least
    let reach_least = reach_up
  end
  if reach_down < reach_least
    let reach_least = reach_down
  end
  if band < 7
    let overlap = (freq[base + i_80] - freq[base + npoint + i_low])/(freq[base + npoint + i_half] - freq[base + i_half])
    if overlap < overlap_least
      let overlap_least = overlap
    end
  end
  let band = band + 1
end
let band_overlap_pct = 100*overlap_least
let reach_pct = 100*reach_least
echo "band_overlap_pct = $&band_overlap_pct"
echo "reach_pct = $&reach_pct"

* LOCK POINTS IN BANDS 3 AND 4
* Linear between the two points that bracket 7.68 GHz; outside the band's span
* the end segment is extended, so a result outside 0.35..0.80 V marks a miss.
foreach band 3 4
  let base = $band*npoint
  let first = 0
  let k = 0
  while k < npoint - 1
    if (points[k + 1] > points[k] + 1e-6) & (freq[base + k + 1] le target)
      let first = k + 1
    end
    let k = k + 1
  end
  if first = npoint - 1
    let first = npoint - 2
  end
  let second = first + 1
  if abs(points[second] - points[first]) < 1e-6
    let first = first - 1
  end
  let vlock = points[first] + (target - freq[base + first])*(points[second] - points[first])/(freq[base + second] - freq[base + first])
  echo "vlock_b$band = $&vlock"
end

end
.endc

.end
