.subckt vco tank_p tank_n vctrl band0 band1 band2 rate ibias vdd vss

* TAIL
xdiode ibias ibias vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1              ; 50 uA at 20 uA/um, gm/ID 7.5, node 0.53 V at tt
xrfilter ibias tail_gate vss rppd w=0.5u l=40u b=0                      ; 21 kOhm, more R would add its own white noise
xcfilter tail_gate vss cap_cmim w=68u l=68u                             ; 6.9 pF, pole near 1.1 MHz below the loop bandwidth, 1 % in 0.7 us
xtail tail tail_gate vss vss sg13_lv_nmos w=250u l=0.5u ng=100          ; 100 diode units, band 0 swings 0.55 V at slow at both rates

* CROSS-COUPLED PAIR
xpair_p tank_p tank_n tail vss sg13_lv_nmos w=40u l=0.13u ng=10         ; gm/ID 7, 14.5 mS at 2 mA, 2.5x the tank loss
xpair_n tank_n tank_p tail vss sg13_lv_nmos w=40u l=0.13u ng=10         ; as xpair_p

* VARACTOR BIAS
* The taps follow vdd, as do the monitor thresholds and the mid-rail clamp, so the
* tuning curve keeps its place in the 1/3 to 2/3 vdd window at every supply.
xrladder_top vdd bias_mid vss rppd w=0.5u l=15u b=0                     ; 15 % of the ladder, 23 uA
xrladder_mid bias_mid bias_low vss rppd w=0.5u l=19u b=0                ; 19 %, mid tap at 0.85 vdd
xrladder_bottom bias_low vss vss rppd w=0.5u l=66u b=0                  ; 66 %, low tap at 0.66 vdd
xcbias_mid bias_mid vss cap_cmim w=25u l=25u                            ; 0.94 pF, tap pole near 26 MHz
xcbias_low bias_low vss cap_cmim w=25u l=25u                            ; 0.94 pF, tap pole near 15 MHz

* VARACTORS
* Inversion-mode NMOS with source and drain on vctrl, so the frequency rises with
* vctrl. The RF model puts about 40 Ohm of gate resistance on each instance whatever
* its fingers, so each section is split into instances of 13 um or less.
* The top section has one instance more than the middle one. Every section turns over
* early at ss and -40 C, and the top one is what is left to carry the reach up there.
xcc_low_p tank_p gate_low_p cap_cmim w=15.5u l=15.5u                    ; 0.36 pF, 3.5x to 5x the section in inversion
xrb_low_p gate_low_p bias_low vss rppd w=0.5u l=15u b=0                 ; 8 kOhm, gate node Q 170, 3.5 ns time constant
xvar_low_p0 vctrl gate_low_p vctrl vss sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1 ; 2 um fingers, 15 to 33 fF, turns over near vctrl 0.35 V
xvar_low_p1 vctrl gate_low_p vctrl vss sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1 ; as xvar_low_p0
xcc_low_n tank_n gate_low_n cap_cmim w=15.5u l=15.5u                    ; 0.36 pF, 3.5x to 5x the section in inversion
xrb_low_n gate_low_n bias_low vss rppd w=0.5u l=15u b=0                 ; 8 kOhm, gate node Q 170, 3.5 ns time constant
xvar_low_n0 vctrl gate_low_n vctrl vss sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1 ; as xvar_low_p0
xvar_low_n1 vctrl gate_low_n vctrl vss sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1 ; as xvar_low_p0
xcc_mid_p tank_p gate_mid_p cap_cmim w=15.5u l=15.5u                    ; 0.36 pF, 3.5x to 5x the section in inversion
xrb_mid_p gate_mid_p bias_mid vss rppd w=0.5u l=15u b=0                 ; 8 kOhm, gate node Q 170, 3.5 ns time constant
xvar_mid_p0 vctrl gate_mid_p vctrl vss sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1 ; 2 um fingers, 15 to 33 fF, turns over near vctrl 0.57 V
xvar_mid_p1 vctrl gate_mid_p vctrl vss sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1 ; as xvar_mid_p0
xvar_mid_p2 vctrl gate_mid_p vctrl vss sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1 ; as xvar_mid_p0
xcc_mid_n tank_n gate_mid_n cap_cmim w=15.5u l=15.5u                    ; 0.36 pF, 3.5x to 5x the section in inversion
xrb_mid_n gate_mid_n bias_mid vss rppd w=0.5u l=15u b=0                 ; 8 kOhm, gate node Q 170, 3.5 ns time constant
xvar_mid_n0 vctrl gate_mid_n vctrl vss sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1 ; as xvar_mid_p0
xvar_mid_n1 vctrl gate_mid_n vctrl vss sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1 ; as xvar_mid_p0
xvar_mid_n2 vctrl gate_mid_n vctrl vss sg13_lv_nmos w=13u l=0.18u ng=7 rfmode=1 ; as xvar_mid_p0
xcc_high_p tank_p gate_high_p cap_cmim w=17.9u l=17.9u                  ; 0.48 pF, 3.5x to 5x the section in inversion
xrb_high_p gate_high_p vdd vss rppd w=0.5u l=11.25u b=0                 ; 6 kOhm for four instances, gate node Q 170, 3.5 ns time constant
xvar_high_p0 vctrl gate_high_p vctrl vss sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1 ; L 0.3 um lowers Vth, so this section at vdd turns over near 0.78 V
xvar_high_p1 vctrl gate_high_p vctrl vss sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1 ; as xvar_high_p0
xvar_high_p2 vctrl gate_high_p vctrl vss sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1 ; as xvar_high_p0
xvar_high_p3 vctrl gate_high_p vctrl vss sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1 ; as xvar_high_p0
xcc_high_n tank_n gate_high_n cap_cmim w=17.9u l=17.9u                  ; 0.48 pF, 3.5x to 5x the section in inversion
xrb_high_n gate_high_n vdd vss rppd w=0.5u l=11.25u b=0                 ; 6 kOhm for four instances, gate node Q 170, 3.5 ns time constant
xvar_high_n0 vctrl gate_high_n vctrl vss sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1 ; as xvar_high_p0
xvar_high_n1 vctrl gate_high_n vctrl vss sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1 ; as xvar_high_p0
xvar_high_n2 vctrl gate_high_n vctrl vss sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1 ; as xvar_high_p0
xvar_high_n3 vctrl gate_high_n vctrl vss sg13_lv_nmos w=7.8u l=0.3u ng=4 rfmode=1 ; as xvar_high_p0

* BAND BANK
* Each switch takes the inverted code bit, so a set bit opens it and raises the
* frequency. The plates of an open switch are pulled up through the code line to
* keep the drain junctions reverse biased under the full tank swing.
xinv_p0 switch0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; static driver
xinv_n0 switch0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; static driver
xcbank0_p tank_p plate0_p cap_cmim w=5.52u l=5.52u                      ; 45 fF per side, 31 fF switched, about 106 MHz at mid-band
xrpull0_p plate0_p band0 vss rppd w=0.5u l=150u b=0                     ; 77 kOhm, open-plate Q over 60
xcbank0_n tank_n plate0_n cap_cmim w=5.52u l=5.52u                      ; as xcbank0_p
xrpull0_n plate0_n band0 vss rppd w=0.5u l=150u b=0                     ; 77 kOhm, open-plate Q over 60
xswitch0 plate0_p switch0 plate0_n vss sg13_lv_nmos w=25.4u l=0.13u ng=11 ; Q 35 when closed, 2.3 um fingers
xinv_p1 switch1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; static driver
xinv_n1 switch1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; static driver
xcbank1_p tank_p plate1_p cap_cmim w=7.61u l=7.61u                      ; 2x bit 0 in switched capacitance
xrpull1_p plate1_p band1 vss rppd w=0.5u l=150u b=0                     ; 77 kOhm, open-plate Q over 60
xcbank1_n tank_n plate1_n cap_cmim w=7.61u l=7.61u                      ; as xcbank1_p
xrpull1_n plate1_n band1 vss rppd w=0.5u l=150u b=0                     ; 77 kOhm, open-plate Q over 60
xswitch1 plate1_p switch1 plate1_n vss sg13_lv_nmos w=49.5u l=0.13u ng=21 ; Q 35 when closed, 2.4 um fingers
xinv_p2 switch2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; static driver
xinv_n2 switch2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; static driver
xcbank2_p tank_p plate2_p cap_cmim w=10.61u l=10.61u                    ; 4x bit 0 in switched capacitance
xrpull2_p plate2_p band2 vss rppd w=0.5u l=150u b=0                     ; 77 kOhm, open-plate Q over 60
xcbank2_n tank_n plate2_n cap_cmim w=10.61u l=10.61u                    ; as xcbank2_p
xrpull2_n plate2_n band2 vss rppd w=0.5u l=150u b=0                     ; 77 kOhm, open-plate Q over 60
xswitch2 plate2_p switch2 plate2_n vss sg13_lv_nmos w=98.9u l=0.13u ng=41 ; Q 35 when closed, 2.4 um fingers

* RATE CAPACITOR
* rate high moves every band down by about the rates' ratio, 2.34 %, so the capacitance it adds must
* be a share of the tank's in every band: a base part for band 7, and beside each bank capacitor a
* part switched in series with that bit's own switch, so it counts only where the bit is closed.
* The shift is about 4.5 % of itself smaller at ss with bcs passives and larger at ff with wcs
* passives than at tt, so band 0 is set to 2.44 % and band 7 to 2.20 % at tt, which keeps the first
* rate's coverage margins at both passive crossings. The base plates are pulled up through the
* inverted rate line. Each bit part's inner node follows that bit's code line, as its plates do.
xinv_pr rate_b rate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             ; static driver
xinv_nr rate_b rate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; static driver
xcrate_p tank_p plate_r_p cap_cmim w=6.51u l=6.51u                      ; 64 fF per side
xrpull_r_p plate_r_p rate_b vss rppd w=0.5u l=150u b=0                  ; 77 kOhm, open-plate Q over 60
xcrate_n tank_n plate_r_n cap_cmim w=6.51u l=6.51u                      ; as xcrate_p
xrpull_r_n plate_r_n rate_b vss rppd w=0.5u l=150u b=0                  ; 77 kOhm, open-plate Q over 60
xswitch_r plate_r_p rate plate_r_n vss sg13_lv_nmos w=37.7u l=0.13u ng=16 ; Q 35 when closed, 2.4 um fingers
xcrate0_p tank_p rate0_p cap_cmim w=2.13u l=2.13u                       ; bit 0 part, 15 % of xcbank0_p, since the switches' own capacitance is in series
xsrate0_p rate0_p rate plate0_p vss sg13_lv_nmos w=1u l=0.13u ng=1      ; in series with xswitch0
xrpull_r0_p rate0_p band0 vss rppd w=0.5u l=150u b=0                    ; 77 kOhm to the code line
xcrate0_n tank_n rate0_n cap_cmim w=2.13u l=2.13u                       ; as xcrate0_p
xsrate0_n rate0_n rate plate0_n vss sg13_lv_nmos w=1u l=0.13u ng=1      ; as xsrate0_p
xrpull_r0_n rate0_n band0 vss rppd w=0.5u l=150u b=0                    ; as xrpull_r0_p
xcrate1_p tank_p rate1_p cap_cmim w=2.57u l=2.57u                       ; bit 1 part
xsrate1_p rate1_p rate plate1_p vss sg13_lv_nmos w=2u l=0.13u ng=1      ; in series with xswitch1
xrpull_r1_p rate1_p band1 vss rppd w=0.5u l=150u b=0                    ; 77 kOhm to the code line
xcrate1_n tank_n rate1_n cap_cmim w=2.57u l=2.57u                       ; as xcrate1_p
xsrate1_n rate1_n rate plate1_n vss sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsrate1_p
xrpull_r1_n rate1_n band1 vss rppd w=0.5u l=150u b=0                    ; as xrpull_r1_p
xcrate2_p tank_p rate2_p cap_cmim w=3.22u l=3.22u                       ; bit 2 part
xsrate2_p rate2_p rate plate2_p vss sg13_lv_nmos w=4u l=0.13u ng=2      ; in series with xswitch2
xrpull_r2_p rate2_p band2 vss rppd w=0.5u l=150u b=0                    ; 77 kOhm to the code line
xcrate2_n tank_n rate2_n cap_cmim w=3.22u l=3.22u                       ; as xcrate2_p
xsrate2_n rate2_n rate plate2_n vss sg13_lv_nmos w=4u l=0.13u ng=2      ; as xsrate2_p
xrpull_r2_n rate2_n band2 vss rppd w=0.5u l=150u b=0                    ; as xrpull_r2_p

* FIXED CAPACITANCE
* The MIM spread (+/-10 %) moves the fixed capacitor's share of the tank with it, so the
* capacitor is kept small and the bank and varactors carry the rest.
xcfix tank_p tank_n cap_cmim w=11.33u l=11.33u                          ; 0.19 pF, puts 7.68 GHz between bands 3 and 4 with the drawn div_iq and the open rate switches
.ends vco
