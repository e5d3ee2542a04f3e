.subckt pfd ref fb hold up upb dn dnb vdd vss

* FLOPS
xup up upb ref vdd reset_b vdd vss sg13g2_dfrbp_1 ; X1 drive, pump switch load about 10 fF
xdn dn dnb fb vdd reset_b vdd vss sg13g2_dfrbp_1 ; as xup

* RESET
* No delay cell is added. The flop's own path from RESET_B to Q takes about 290 ps at tt, so both
* outputs already pulse for about 380 ps at zero phase error. hold keeps both flops in reset, so
* the pump steers both currents into its dummy node with its mirrors still biased.
xboth reset_b up dn hold vdd vss sg13g2_a21oi_1 ; X1 drive for both RESET_B pins, same pull-down stack as a nand2

.ends
