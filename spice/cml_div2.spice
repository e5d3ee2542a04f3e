.subckt cml_div2 in_p in_n out_p out_n ibias vdd vss

* BIAS
xdiode ibias ibias vss vss sg13_lv_nmos w=2.7u l=0.13u ng=2 ; 18.5 uA/um, gm/ID 10, low density so small clocks steer

* CLOCK COUPLING
* The input sits near vdd, so the clock gates are fed through MIM and held at the diode voltage.
xcp clk_p in_p cap_cmim w=14u l=14u ; 300 fF, about 5x the clock gate load
xcn clk_n in_n cap_cmim w=14u l=14u ; 300 fF, about 5x the clock gate load
xrbp clk_p ibias vss rppd w=0.5u l=10u b=0 ; 5.3 kOhm, corner near 90 MHz
xrbn clk_n ibias vss rppd w=0.5u l=10u b=0 ; 5.3 kOhm, corner near 90 MHz

* MASTER LATCH
* The clock devices are the latch tails. They mirror the diode at 6:1 with no current source below them,
* so the stack fits at 1.14 V and 125 C.
xmct mtrack clk_p vss vss sg13_lv_nmos w=16.2u l=0.13u ng=12 ; 6x diode, 0.25 mA at rest
xmch mhold clk_n vss vss sg13_lv_nmos w=16.2u l=0.13u ng=12 ; 6x diode, 0.25 mA at rest
xmd1 out_n slave_n mtrack vss sg13_lv_nmos w=8u l=0.13u ng=4 ; gm/ID 11 at rest, tracks 4.2 GHz at slow
xmd2 out_p slave_p mtrack vss sg13_lv_nmos w=8u l=0.13u ng=4 ; gm/ID 11 at rest, tracks 4.2 GHz at slow
xmx1 out_n out_p mhold vss sg13_lv_nmos w=10u l=0.13u ng=5 ; gm*R above 1 at slow for regeneration
xmx2 out_p out_n mhold vss sg13_lv_nmos w=10u l=0.13u ng=5 ; gm*R above 1 at slow for regeneration
xmrp vdd out_p vss rppd w=1u l=3.6u b=0 ; 1 kOhm, loop gain sets least input near 110 mV
xmrn vdd out_n vss rppd w=1u l=3.6u b=0 ; 1 kOhm, loop gain sets least input near 110 mV

* SLAVE LATCH
xsct strack clk_n vss vss sg13_lv_nmos w=16.2u l=0.13u ng=12 ; as master
xsch shold clk_p vss vss sg13_lv_nmos w=16.2u l=0.13u ng=12 ; as master
xsd1 slave_n out_p strack vss sg13_lv_nmos w=8u l=0.13u ng=4 ; as master
xsd2 slave_p out_n strack vss sg13_lv_nmos w=8u l=0.13u ng=4 ; as master
xsx1 slave_n slave_p shold vss sg13_lv_nmos w=10u l=0.13u ng=5 ; as master
xsx2 slave_p slave_n shold vss sg13_lv_nmos w=10u l=0.13u ng=5 ; as master
xsrp vdd slave_p vss rppd w=1u l=3.6u b=0 ; as master
xsrn vdd slave_n vss rppd w=1u l=3.6u b=0 ; as master

* WIRING
cw_out_p out_p vss 3f ; wire estimate
cw_out_n out_n vss 3f ; wire estimate
cw_slave_p slave_p vss 3f ; wire estimate
cw_slave_n slave_n vss 3f ; wire estimate
.ends cml_div2
