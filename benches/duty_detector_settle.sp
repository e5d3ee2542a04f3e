Duty detector settling, ripple and decisions on a 3.84 GHz CML pair of 48 % duty
* cells: duty_detector sg13g2_nor2_1 sg13g2_inv_1

.param period={1/3.84e9}
.param duty=0.48
.param swing=0.4
.param edge=25p
.param clock=8.333n
.param swap_time=60n

* SUPPLY
vsupply vdd 0 {vdd}

* CML-LIKE PAIR
* Ideal edges pass through 200 Ohm loads into the 60 fF serializer input, so
* the detector sees the RC edges of a CML output.
vp src_p 0 pulse({vdd} {vdd-swing} 0 {edge} {edge} {(1-duty)*period-edge} {period})
vn src_n 0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {(1-duty)*period-edge} {period})
xrp src_p in_p 0 rppd w=2u l=1.5u b=0
xrn src_n in_n 0 rppd w=2u l=1.5u b=0
cser_p in_p 0 60f
cser_n in_n 0 60f

* CLOCK AND SWAP
vclk_src clk_src 0 pulse({vdd} 0 2n 100p 100p {clock/2-100p} {clock})
xclk_drv clk clk_src vdd 0 sg13g2_inv_1
vswap_src swap_src 0 pwl(0 {vdd} {swap_time} {vdd} {swap_time+100p} 0)
xswap_drv swap swap_src vdd 0 sg13g2_inv_1

* DEVICE AND LOGIC LOAD
xdd in_p in_n swap clk out vdd 0 duty_detector
xload out_load out vdd 0 sg13g2_inv_1

.option method=trap
.tran 1p 110n 0 5p
.control
run
let supply = v(vdd)[0]
let half = supply/2
let difference = v(xdd.average_a) - v(xdd.average_b)

* RIPPLE
* Taken over the last nanosecond before the sampling edges at 52 ns and 102 ns,
* when the kickback of the previous decision has died out.
meas tran straight_high max difference from=51n to=51.95n
meas tran straight_low min difference from=51n to=51.95n
meas tran swapped_high max difference from=101n to=101.95n
meas tran swapped_low min difference from=101n to=101.95n
let ripple_straight = straight_high - straight_low
let ripple_swapped = swapped_high - swapped_low
let ripple_mv = 1e3*(ripple_straight + ripple_swapped + abs(ripple_straight - ripple_swapped))/2

* SETTLING AFTER THE SWAP
* Every point counts here, kickback and ripple included.
meas tran final avg difference from=100n to=110n
meas tran initial avg difference from=50n to=60n
let error = abs(difference - final)
meas tran settled when error=1m cross=last
let settle_ns = (settled - 60n)*1e9

* KICKBACK OF THE DECISION AT 52 NS
* The comparator's inputs pull both averaging nodes at a decision; what counts is the difference,
* which must be back before the next decision.
let common = (v(xdd.average_a) + v(xdd.average_b))/2
meas tran common_before find common at=51.9n
meas tran common_low min common from=52n to=56n
meas tran difference_before find difference at=51.9n
meas tran difference_low min difference from=52n to=56n
meas tran difference_high max difference from=52n to=56n
let kick = abs(difference - difference_before)
meas tran kick_back when kick=0.2m fall=last from=52n to=59.9n
let kickback_common_mv = 1e3*(common_before - common_low)
let kickback_difference_mv = 1e3*max(abs(difference_high - difference_before), abs(difference_low - difference_before))
let kickback_recovery_ns = (kick_back - 52n)*1e9

* DECISIONS
meas tran out_straight find v(out) at=59n
meas tran out_swapped find v(out) at=109n
let decision_straight = floor(out_straight/supply + 0.5)
let decision_swapped = floor(out_swapped/supply + 0.5)
let average_straight_mv = initial*1e3
let average_swapped_mv = final*1e3
let points = length(time)
echo "average_straight_mv = $&average_straight_mv"
echo "average_swapped_mv = $&average_swapped_mv"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle_ns"
echo "kickback_common_mv = $&kickback_common_mv"
echo "kickback_difference_mv = $&kickback_difference_mv"
echo "kickback_recovery_ns = $&kickback_recovery_ns"
echo "decision_straight = $&decision_straight"
echo "decision_swapped = $&decision_swapped"
echo "time_points = $&points"
.endc
.end
