.subckt pfd ref fb up upb dn dnb vdd vss

* FLOPS
xup up upb ref vdd reset_b vdd vss sg13g2_dfrbp_1 ; X1 drive, pump switch load about 10 fF
xdn dn dnb fb vdd reset_b vdd vss sg13g2_dfrbp_1 ; as xup

* RESET
* No delay cell is added. The flop's own path from RESET_B to Q takes about 290 ps at tt, so both
* outputs already pulse for about 380 ps at zero phase error.
xboth reset_b up dn vdd vss sg13g2_nand2_1 ; X1 drive for both RESET_B pins, 94 ps at tt

.ends
