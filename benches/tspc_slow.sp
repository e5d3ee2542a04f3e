TSPC divide-by-2 held at a 1 MHz clock
* cells: tspc_div2 sg13g2_inv_1

.param freq=1e6
.param edge=60p
.param period={1/freq}

* SUPPLIES
vsupply vdd 0 {vdd}
vclock vdd_clock 0 {vdd}

* CLOCK
vsrc src 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
xdrv clk src vdd_clock 0 sg13g2_inv_1

* DIVIDER AND ITS NEXT STAGE
xdiv clk half vdd 0 tspc_div2
xnext half quarter vdd 0 tspc_div2
xpin quarter_b quarter vdd 0 sg13g2_inv_1

.option method=trap
.control
tran 1p 12u 0 20n
let mid = v(vdd)[0]/2
meas tran t_clk trig v(clk) val=$&mid rise=3 targ v(clk) val=$&mid rise=11
meas tran t_half trig v(half) val=$&mid rise=2 targ v(half) val=$&mid rise=4
meas tran t_quarter trig v(quarter) val=$&mid rise=1 targ v(quarter) val=$&mid rise=2
* the output level at the end of two clock-low phases, where it has been held longest
meas tran sample_first find v(half) at=10.999u
meas tran sample_second find v(half) at=11.999u
let held_high = (sample_first + sample_second)/2 + abs(sample_first - sample_second)/2
let held_low = (sample_first + sample_second)/2 - abs(sample_first - sample_second)/2
echo "held_high_v = $&held_high"
echo "held_low_v = $&held_low"
let division = t_clk/(4*t_half)
let division_next = t_clk/(8*t_quarter)
echo "division = $&division"
echo "division_two_stages = $&division_next"
let points = length(time)
echo "time_points = $&points"
.endc
.end
