.subckt sorqclk_core ref fb vctrl en band0 band1 band2 rate icp0 icp1 hold clear wide
+ mon_clk vctrl_high vctrl_low det_clk det_swap duty_i duty_q
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4
+ clk_i_p clk_i_n clk_q_p clk_q_n vdd_vco vdd_div vdd_ana vdd_dig vss

* BIAS
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd_ana vss bias

* OSCILLATOR
xcoil tank_p tank_n vdd_vco coil
xvco tank_p tank_n vctrl band0 band1 band2 rate ivco vdd_vco vss vco
cw_tank_p tank_p vss 8f  ; wire estimate, tank to div_iq, 60 um
cw_tank_n tank_n vss 8f  ; wire estimate, tank to div_iq, 60 um

* DIVIDER FRONT
xdiq tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n d1_p d1_n
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 idiq vdd_div vss div_iq
xdiv1 d1_p d1_n d2_p d2_n idiv1 vdd_div vss cml_div2
xdiv2 d2_p d2_n d3_p d3_n idiv2 vdd_div vss cml_div2
xc2c d3_p d3_n c960 ic2c vdd_div vss cml_to_cmos
xtspc1 c960 c480 vdd_dig vss tspc_div2
xtspc2 c480 fb vdd_dig vss tspc_div2
cw_d1_p d1_p vss 5f  ; wire estimate, 40 um
cw_d1_n d1_n vss 5f  ; wire estimate, 40 um
cw_fb fb vss 10f  ; wire estimate, fb to PFD and counter, 100 um

* LOOP
xpfd ref fb hold up upb dn dnb vdd_dig vss pfd
xcp up upb dn dnb icp0 icp1 band0 band1 band2 rate hold vctrl vz ipump vdd_ana vss charge_pump
xlf vctrl vz vss loop_filter
cw_vctrl vctrl vss 15f  ; wire estimate, pump to filter and varactors, 150 um

* DETECTORS AND MONITORS
xlock up dn clear wide vdd_dig vss lock_detector
xmon vctrl mon_clk vctrl_high vctrl_low vdd_ana vss vctrl_monitor
xduty_i clk_i_p clk_i_n det_swap det_clk duty_i vdd_ana vss duty_detector
xduty_q clk_q_p clk_q_n det_swap det_clk duty_q vdd_ana vss duty_detector
.ends sorqclk_core
