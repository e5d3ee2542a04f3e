.subckt div_iq tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n trim_i0 trim_i1 trim_i2 trim_i3 trim_i4
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 ibias vdd vss

* BIAS
xdiode ibias ibias vss vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ; 37 uA/um, gm/ID 8, one finger of every mirror

* CLOCK COUPLING
* The tank sits at vdd, so the clock gates are fed through MIM and held at the diode voltage.
xcp clk_p tank_p cap_cmim w=16u l=16u ; 390 fF, keeps 75 % of the tank swing on the clock gates
xcn clk_n tank_n cap_cmim w=16u l=16u ; 390 fF, keeps 75 % of the tank swing on the clock gates
xrbp clk_p ibias vss rppd w=0.5u l=10u b=0 ; 5.3 kOhm, corner near 60 MHz, light on the tank
xrbn clk_n ibias vss rppd w=0.5u l=10u b=0 ; 5.3 kOhm, corner near 60 MHz, light on the tank

* MASTER LATCH (I)
* The clock devices are the latch tails. They mirror the diode at 60:1 with no current source below them,
* so the stack fits at 1.14 V and 125 C.
xmct mtrack clk_p vss vss sg13_lv_nmos w=81u l=0.13u ng=60 ; 60x diode, drawn as two halves; current for the drawn wiring at slow
xmch mhold clk_n vss vss sg13_lv_nmos w=81u l=0.13u ng=60 ; 60x diode, drawn as two halves; current for the drawn wiring at slow
xmd1 div_n q_n mtrack vss sg13_lv_nmos w=30u l=0.13u ng=15 ; 30 um steepens the edges at the buffer, whose offset sets most of the I/Q spacing error
xmd2 div_p q_p mtrack vss sg13_lv_nmos w=30u l=0.13u ng=15 ; 30 um steepens the edges at the buffer, whose offset sets most of the I/Q spacing error
xmx1 div_n div_p mhold vss sg13_lv_nmos w=14u l=0.13u ng=7 ; gm*R above 1 at slow; 14 um centres the range with 30 um track pairs on the VCO span at slow
xmx2 div_p div_n mhold vss sg13_lv_nmos w=14u l=0.13u ng=7 ; gm*R above 1 at slow; 14 um centres the range with 30 um track pairs on the VCO span at slow
xmrp vdd div_p vss rppd w=2.2u l=2.9u b=0 ; 370 Ohm, swing to divide the lowest band at slow with 35 to 45 fF of drawn wiring
xmrn vdd div_n vss rppd w=2.2u l=2.9u b=0 ; 370 Ohm, swing to divide the lowest band at slow with 35 to 45 fF of drawn wiring

* SLAVE LATCH (Q)
xsct strack clk_n vss vss sg13_lv_nmos w=81u l=0.13u ng=60 ; as master
xsch shold clk_p vss vss sg13_lv_nmos w=81u l=0.13u ng=60 ; as master
xsd1 q_n div_p strack vss sg13_lv_nmos w=30u l=0.13u ng=15 ; as master
xsd2 q_p div_n strack vss sg13_lv_nmos w=30u l=0.13u ng=15 ; as master
xsx1 q_n q_p shold vss sg13_lv_nmos w=14u l=0.13u ng=7 ; as master
xsx2 q_p q_n shold vss sg13_lv_nmos w=14u l=0.13u ng=7 ; as master
xsrp vdd q_p vss rppd w=2.2u l=2.9u b=0 ; as master
xsrn vdd q_n vss rppd w=2.2u l=2.9u b=0 ; as master

* DUMMY DIVIDER INPUT ON Q
* A copy of the cml_div2 clock input. One gate per side stands for its two clock devices; with no drain
* voltage it has more gate charge per width, so it is narrower than the pair it copies.
xdcp dummy_p q_p cap_cmim w=14u l=14u ; as cml_div2 coupling
xdcn dummy_n q_n cap_cmim w=14u l=14u ; as cml_div2 coupling
xdbp dummy_p ibias vss rppd w=0.5u l=10u b=0 ; as cml_div2 gate bias
xdbn dummy_n ibias vss rppd w=0.5u l=10u b=0 ; as cml_div2 gate bias
xdgp vss dummy_p vss vss sg13_lv_nmos w=25.65u l=0.13u ng=19 ; latch I/Q spacing error 0.04 ps at tt
xdgn vss dummy_n vss vss sg13_lv_nmos w=25.65u l=0.13u ng=19 ; latch I/Q spacing error 0.04 ps at tt

* I BUFFER
* The buffer gates are fed through MIM and held at vdd, so the tail keeps 0.23 V at slow.
xbci_p buf_i_p div_p cap_cmim w=10u l=10u ; 150 fF, 5x the buffer gate
xbci_n buf_i_n div_n cap_cmim w=10u l=10u ; 150 fF, 5x the buffer gate
xbri_p buf_i_p vdd vss rppd w=0.5u l=10u b=0 ; 5.3 kOhm, light on the latch
xbri_n buf_i_n vdd vss rppd w=0.5u l=10u b=0 ; 5.3 kOhm, light on the latch
xbit tail_i ibias vss vss sg13_lv_nmos w=97.2u l=0.13u ng=72 ; 72x diode, 3 mA at 0.3 V drain
xbi1 clk_i_n buf_i_p tail_i vss sg13_lv_nmos w=24u l=0.13u ng=12 ; 24 um cuts the threshold mismatch that sets most of the spacing error; wider loads the latch more than it gains
xbi2 clk_i_p buf_i_n tail_i vss sg13_lv_nmos w=24u l=0.13u ng=12 ; 24 um cuts the threshold mismatch that sets most of the spacing error; wider loads the latch more than it gains
xbirp vdd clk_i_p vss rppd w=9.2u l=6.6u b=0 ; 194 Ohm, 15 ps with 60 fF serializer load; four times the first area halves its mismatch
xbirn vdd clk_i_n vss rppd w=9.2u l=6.6u b=0 ; 194 Ohm, 15 ps with 60 fF serializer load; four times the first area halves its mismatch

* I TRIM DAC
* Bits 0 to 3 pull on the p side and bit 4 releases a 16-unit pull on the n side, so code 16 is zero offset.
* The 16-unit switch is an NMOS like the others, driven through a local inverter. Each switch
* rides on its source as a cascode while on, so the unit currents hold across codes.
xdi0s trim_i0_s ibias vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; unit, about 22 uA for a 0.22 % duty step at tt
xdi0w clk_i_p trim_i0 trim_i0_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch, a cascode while on
xdi1s trim_i1_s ibias vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ; 2 units
xdi1w clk_i_p trim_i1 trim_i1_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch, a cascode while on
xdi2s trim_i2_s ibias vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4 ; 4 units
xdi2w clk_i_p trim_i2 trim_i2_s vss sg13_lv_nmos w=2u l=0.13u ng=1 ; switch, a cascode while on
xdi3s trim_i3_s ibias vss vss sg13_lv_nmos w=6.4u l=0.13u ng=8 ; 8 units
xdi3w clk_i_p trim_i3 trim_i3_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ; switch, a cascode while on
xdi4s trim_i4_s ibias vss vss sg13_lv_nmos w=12.8u l=0.13u ng=16 ; 16 units
xdi4w clk_i_n trim_i4_b trim_i4_s vss sg13_lv_nmos w=8u l=0.13u ng=4 ; switch, a cascode while on
xdi4n trim_i4_b trim_i4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static inverter, minimum size
xdi4p trim_i4_b trim_i4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static inverter, minimum size

* Q BUFFER
xbcq_p buf_q_p q_p cap_cmim w=10u l=10u ; as I
xbcq_n buf_q_n q_n cap_cmim w=10u l=10u ; as I
xbrq_p buf_q_p vdd vss rppd w=0.5u l=10u b=0 ; as I
xbrq_n buf_q_n vdd vss rppd w=0.5u l=10u b=0 ; as I
xbqt tail_q ibias vss vss sg13_lv_nmos w=97.2u l=0.13u ng=72 ; as I
xbq1 clk_q_n buf_q_p tail_q vss sg13_lv_nmos w=24u l=0.13u ng=12 ; as I
xbq2 clk_q_p buf_q_n tail_q vss sg13_lv_nmos w=24u l=0.13u ng=12 ; as I
xbqrp vdd clk_q_p vss rppd w=9.2u l=6.6u b=0 ; as I
xbqrn vdd clk_q_n vss rppd w=9.2u l=6.6u b=0 ; as I

* Q TRIM DAC
xdq0s trim_q0_s ibias vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; as I
xdq0w clk_q_p trim_q0 trim_q0_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as I
xdq1s trim_q1_s ibias vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ; as I
xdq1w clk_q_p trim_q1 trim_q1_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as I
xdq2s trim_q2_s ibias vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4 ; as I
xdq2w clk_q_p trim_q2 trim_q2_s vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as I
xdq3s trim_q3_s ibias vss vss sg13_lv_nmos w=6.4u l=0.13u ng=8 ; as I
xdq3w clk_q_p trim_q3 trim_q3_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as I
xdq4s trim_q4_s ibias vss vss sg13_lv_nmos w=12.8u l=0.13u ng=16 ; as I
xdq4w clk_q_n trim_q4_b trim_q4_s vss sg13_lv_nmos w=8u l=0.13u ng=4 ; as I
xdq4n trim_q4_b trim_q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as I
xdq4p trim_q4_b trim_q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as I

.ends div_iq
