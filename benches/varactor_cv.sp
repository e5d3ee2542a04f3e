Small-signal C and Q of the VCO varactor sections against vctrl at 7.68 GHz
* cells:
.csparam vsupply={vdd}

* One side of each section as drawn in vco, each driven from its own tank source
* so that the three currents stay apart.
vctrl vctrl 0 0.6
vbias_low bias_low 0 {0.66*vdd}
vbias_mid bias_mid 0 {0.85*vdd}
vbias_high bias_high 0 {vdd}

* LOW SECTION
vtank_low tank_low 0 dc {vdd} ac 1
xcc_low tank_low gate_low cap_cmim w=15.5u l=15.5u
xrb_low gate_low bias_low 0 rppd w=0.5u l=15u b=0
xvar_low0 vctrl gate_low vctrl 0 sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1
xvar_low1 vctrl gate_low vctrl 0 sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1

* MID SECTION
vtank_mid tank_mid 0 dc {vdd} ac 1
xcc_mid tank_mid gate_mid cap_cmim w=15.5u l=15.5u
xrb_mid gate_mid bias_mid 0 rppd w=0.5u l=15u b=0
xvar_mid0 vctrl gate_mid vctrl 0 sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1
xvar_mid1 vctrl gate_mid vctrl 0 sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1
xvar_mid2 vctrl gate_mid vctrl 0 sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1

* HIGH SECTION
vtank_high tank_high 0 dc {vdd} ac 1
xcc_high tank_high gate_high cap_cmim w=17.9u l=17.9u
xrb_high gate_high bias_high 0 rppd w=0.5u l=11.25u b=0
xvar_high0 vctrl gate_high vctrl 0 sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1
xvar_high1 vctrl gate_high vctrl 0 sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1
xvar_high2 vctrl gate_high vctrl 0 sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1
xvar_high3 vctrl gate_high vctrl 0 sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1

.control
let vs = vsupply
let omega = 2*pi*7.68e9

* SWEEP
echo "vctrl_v c_low_ff q_low c_mid_ff q_mid c_high_ff q_high" > cv.txt
let step = 0
while step le 24
  let level = step*0.05
  alter vctrl dc = $&level
  ac lin 1 7.68e9 7.68e9
  let y_low = -i(vtank_low)
  let y_mid = -i(vtank_mid)
  let y_high = -i(vtank_high)
  let c_low = imag(y_low)/omega*1e15
  let c_mid = imag(y_mid)/omega*1e15
  let c_high = imag(y_high)/omega*1e15
  let q_low = imag(y_low)/real(y_low)
  let q_mid = imag(y_mid)/real(y_mid)
  let q_high = imag(y_high)/real(y_high)
  echo "$&level $&c_low $&q_low $&c_mid $&q_mid $&c_high $&q_high" >> cv.txt
  destroy
  let step = step + 1
end

* FIGURES AT THE COMPLIANCE ENDS AND MID-RAIL
let points = vector(3)
let points[0] = 0.35
let points[1] = vs/2
let points[2] = 0.80
let index = 0
foreach point 035 mid 080
  let level = points[index]
  alter vctrl dc = $&level
  ac lin 1 7.68e9 7.68e9
  foreach section low mid high
    let y = -i(vtank_$section)
    let c_ff = imag(y)/omega*1e15
    let q = imag(y)/real(y)
    echo "c_{$section}_{$point}_ff = $&c_ff"
    echo "q_{$section}_{$point} = $&q"
  end
  destroy
  let index = index + 1
end
.endc

.end
