.subckt lock_detector up dn clear wide vdd vss

* PULSE DIFFERENCE
* The time that up and dn differ is timed, not either pulse. Both outputs of the PFD pulse for
* about 380 ps at zero phase error (280 to 540 ps over corners), so a threshold on either pulse
* alone would flag every cycle in lock.
xdiffer skew up dn vdd vss sg13g2_xor2_1 ; X1, one gate load

* DELAY
xdelay1 skew_d1 skew vdd vss sg13g2_dlygate4sd1_1 ; 145 ps at tt
xdelay2 skew_d2 skew_d1 vdd vss sg13g2_inv_1 ; with xdelay3, brings the threshold to about 275 ps at tt
xdelay3 skew_d3 skew_d2 vdd vss sg13g2_inv_1 ; as xdelay2

* SET-RESET LATCH
xset wide_b skew skew_d3 wide vdd vss sg13g2_a21oi_1 ; AND of the pulse and its delayed copy, merged into the latch
xhold wide clear wide_b vdd vss sg13g2_nor2_1 ; clear dominates

.ends
