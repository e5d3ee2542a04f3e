Vctrl monitor thresholds on a slow vctrl ramp with a 120 MHz clock
* cells: vctrl_monitor sg13g2_nand2_1 sg13g2_inv_1

.param period=8.333n
.param edge=100p
.param ramp_time=3u

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclk_src clk_src 0 pulse(0 {vdd} 5n {edge} {edge} {period/2-edge} {period})
xclk_drv clk clk_src vdd 0 sg13g2_inv_1

* VCTRL RAMPS
* One slow ramp across each threshold, 0.3 to 0.37 and 0.63 to 0.7 of vdd. The
* slope is 0.03 mV/ns, so the 50 ns lag of the monitor input costs under 2 mV.
vctrl_src vctrl_src 0 pwl(0 {0.3*vdd} 100n {0.3*vdd} {100n+ramp_time} {0.37*vdd}
+ {110n+ramp_time} {0.63*vdd} {400n+ramp_time} {0.63*vdd} {400n+2*ramp_time} {0.7*vdd})
rctrl vctrl_src vctrl 100

* DEVICE AND LOGIC LOAD
xmon vctrl clk high low vdd 0 vctrl_monitor
xload_high high_load high vdd 0 sg13g2_inv_1
xload_low low_load low vdd 0 sg13g2_inv_1

* The default reltol let the run stop with a time step too small on clk at a decision in the high ramp
* (ff, 1.26 V, -40 C, wcs passives).
.option method=trap reltol=1e-4
.tran 20p 6.4u 0 160p
.control
run
let supply = v(vdd)[0]
let half = supply/2
meas tran t_high when v(high)=$&half rise=last
meas tran t_low when v(low)=$&half fall=last
meas tran threshold_high_v find v(vctrl) at=t_high
meas tran threshold_low_v find v(vctrl) at=t_low
let high_fraction = threshold_high_v/supply
let low_fraction = threshold_low_v/supply
let points = length(time)
echo "threshold_high_v = $&threshold_high_v"
echo "threshold_low_v = $&threshold_low_v"
echo "threshold_high_fraction = $&high_fraction"
echo "threshold_low_fraction = $&low_fraction"
echo "time_points = $&points"
.endc
.end
