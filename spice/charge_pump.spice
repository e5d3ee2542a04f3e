.subckt charge_pump up upb dn dnb icp0 icp1 band0 band1 band2 rate hold vctrl vz ibias vdd vss

* NMOS REFERENCE
* ibias enters at the cascode gate line and the resistor drop sets the Vds of
* every NMOS source device, so the sources keep their saturation margin and the
* stack still fits under vctrl at 0.35 V.
xrn ibias gate_n vss rppd w=1u l=14u b=0                          ; 3.7 kOhm, source Vds 0.15 to 0.18 V
xmnc gate_n ibias ref_n vss sg13_lv_nmos w=10u l=0.2u ng=1        ; 1/4 of the output cascode, same density
xmn ref_n gate_n vss vss sg13_lv_nmos w=10u l=0.5u ng=2           ; 2 units of 25 uA, gm/ID 13, 4x Lmin for match

* PMOS REFERENCE
* Every PMOS mirror finger stays at or under 16 um. The kit's model gives a wider finger less
* current per um (5 % less at 17 um), which would skew the up current against the reference.
xmnf feed_n filter_n vss vss sg13_lv_nmos w=10u l=0.5u ng=2         ; copy of the reference, 50 uA into the PMOS side
xmnfc cas_p ibias feed_n vss sg13_lv_nmos w=10u l=0.2u ng=1       ; same cascode as the reference
xrp gate_p cas_p vss rppd w=1u l=14u b=0                          ; 3.7 kOhm, source Vsd 0.17 to 0.19 V
xmpc gate_p cas_p ref_p vdd sg13_lv_pmos w=28u l=0.2u ng=2        ; 1/4 of the output cascode, same density
xmp ref_p gate_p vdd vdd sg13_lv_pmos w=32u l=0.5u ng=2           ; 2 units of 25 uA, gm/ID 12.5, 4x Lmin for match

* GATE FILTERS
* The output mirrors and the PMOS feed take their gates through RC filters, so the flicker of the
* references and the bias block stays out of the loop band. xmnf sits behind the NMOS filter,
* so the NMOS reference's noise still reaches up and down alike and cancels while both are on.
* hold shorts both resistors, so the lines follow the bias block at start-up. The PMOS line
* sits near 0.58 V at ss and -40 C, where a switch with its well at vdd barely conducts.
xrfn gate_n filter_n vss rppd w=0.5u l=1895u b=0                  ; 1 MOhm, 10.6 kHz pole with xcfn; more lets gate leakage offset Icp
xcfn filter_n vss cap_cmim w=100u l=100u                          ; 15 pF, kT/C under the mirrors' own noise; more slows start-up
xsfn gate_n hold filter_n vss sg13_lv_nmos w=4u l=0.13u ng=1      ; bypass, down current valid 0.51 us after enable at ss -40 C (1.1 us at 1 um)
xrfp gate_p filter_p vss rppd w=0.5u l=1895u b=0                  ; same as xrfn
xcfp vdd filter_p cap_cmim w=100u l=100u                          ; same as xcfn, to vdd as the PMOS gates are
xsfp gate_p hold_b filter_p gate_p sg13_lv_pmos w=8u l=0.13u ng=1  ; bypass, well on gate_p so no body effect with gate_p near 0.58 V at ss -40 C
xsfq gate_p hold filter_p vss sg13_lv_nmos w=4u l=0.13u ng=1      ; bypass beside xsfp, as xsfn

* DOWN CURRENT
* Kvco rises from band 0 to band 7, so the base falls by a 7.25 uA step a band from 210.75 uA in
* band 0 to 160 uA in band 7, close to 1/Kvco at mid-rail. The codes add 22.8 / 30 / 37.2 / 44.4 uA
* on top and only trim the loop; code 1 uses bit 0 alone. rate high adds 17.5 uA to the base, because
* the rate capacitor lowers Kvco by about 7 % in every band.
* The kit's model gives fingers narrower than the 5 um unit less current per um, and the cascode
* carries more current than its reference copy, so every NMOS branch but the 30 uA one is drawn
* wider than its share, each set to match the up current at tt.
xmd0 tail_n filter_n vss vss sg13_lv_nmos w=34.64u l=0.5u ng=8    ; 6.4 units of 25 uA, 160 uA base of band 7
xmd1 bit0_n filter_n vss vss sg13_lv_nmos w=6u l=0.5u ng=1        ; 1.2 units, 30 uA for icp0
xmd2 bit1_n filter_n vss vss sg13_lv_nmos w=3.415u l=0.5u ng=1    ; 0.575 unit, 14.4 uA for icp1
xmd3 bit2_n filter_n vss vss sg13_lv_nmos w=4.71u l=0.5u ng=1     ; 0.9125 unit, 22.8 uA while icp0 is low
xmd4 band0_n filter_n vss vss sg13_lv_nmos w=1.965u l=0.5u ng=1   ; 0.29 unit, 7.25 uA step while band0 is low
xmd5 band1_n filter_n vss vss sg13_lv_nmos w=3.44u l=0.5u ng=1    ; 2 steps while band1 is low
xmd6 band2_n filter_n vss vss sg13_lv_nmos w=6.875u l=0.5u ng=2   ; 4 steps while band2 is low
xsd1 bit0_n icp0 tail_n vss sg13_lv_nmos w=4.8u l=0.13u ng=1      ; drain-side switch, 10 mV drop at 125 C
xsd2 bit1_n icp1 tail_n vss sg13_lv_nmos w=2.3u l=0.13u ng=1      ; drain-side switch, half of xsd1
xsd3 bit2_n icp0_b tail_n vss sg13_lv_nmos w=3.65u l=0.13u ng=1   ; drain-side switch, 0.75 of xsd1
xsd4 band0_n band0_b tail_n vss sg13_lv_nmos w=1.16u l=0.13u ng=1 ; drain-side switch, density of xsd1
xsd5 band1_n band1_b tail_n vss sg13_lv_nmos w=2.32u l=0.13u ng=1 ; drain-side switch, density of xsd1
xsd6 band2_n band2_b tail_n vss sg13_lv_nmos w=4.64u l=0.13u ng=1 ; drain-side switch, density of xsd1
xmd7 rate_n filter_n vss vss sg13_lv_nmos w=3.95u l=0.5u ng=1    ; 0.7 unit, 17.5 uA rate step while rate is high
xsd7 rate_n rate tail_n vss sg13_lv_nmos w=2.8u l=0.13u ng=1      ; drain-side switch, density of xsd1
xmdc steer_n ibias tail_n vss sg13_lv_nmos w=46u l=0.2u ng=4      ; cascode, gm/ID 16 at 230 uA
xmdn vctrl dn steer_n vss sg13_lv_nmos w=9.2u l=0.13u ng=2        ; steering, under 60 mV at 244 uA, vctrl 0.35 V, 125 C
xmdd dummy dnb steer_n vss sg13_lv_nmos w=9.2u l=0.13u ng=2       ; steering, same as xmdn

* UP CURRENT
xmu0 tail_p filter_p vdd vdd sg13_lv_pmos w=102.4u l=0.5u ng=8    ; 6.4 units of 25 uA, 160 uA base of band 7
xmu1 bit0_p filter_p vdd vdd sg13_lv_pmos w=19.2u l=0.5u ng=2     ; 1.2 units, 30 uA for icp0
xmu2 bit1_p filter_p vdd vdd sg13_lv_pmos w=9.2u l=0.5u ng=1      ; 0.575 unit, 14.4 uA for icp1
xmu3 bit2_p filter_p vdd vdd sg13_lv_pmos w=14.6u l=0.5u ng=1     ; 0.9125 unit, 22.8 uA while icp0 is low
xmu4 band0_p filter_p vdd vdd sg13_lv_pmos w=4.64u l=0.5u ng=1    ; 0.29 unit, 7.25 uA step while band0 is low
xmu5 band1_p filter_p vdd vdd sg13_lv_pmos w=9.28u l=0.5u ng=1    ; 2 steps while band1 is low
xmu6 band2_p filter_p vdd vdd sg13_lv_pmos w=18.56u l=0.5u ng=2   ; 4 steps while band2 is low
xsu1 bit0_p icp0_b tail_p vdd sg13_lv_pmos w=9.6u l=0.13u ng=2    ; drain-side switch, 10 mV drop at 125 C
xsu2 bit1_p icp1_b tail_p vdd sg13_lv_pmos w=4.6u l=0.13u ng=1    ; drain-side switch, half of xsu1
xsu3 bit2_p icp0 tail_p vdd sg13_lv_pmos w=7.3u l=0.13u ng=1      ; drain-side switch, 0.75 of xsu1
xsu4 band0_p band0 tail_p vdd sg13_lv_pmos w=2.32u l=0.13u ng=1   ; drain-side switch, density of xsu1
xsu5 band1_p band1 tail_p vdd sg13_lv_pmos w=4.64u l=0.13u ng=1   ; drain-side switch, density of xsu1
xsu6 band2_p band2 tail_p vdd sg13_lv_pmos w=9.28u l=0.13u ng=2   ; drain-side switch, density of xsu1
xmu7 rate_p filter_p vdd vdd sg13_lv_pmos w=11.2u l=0.5u ng=1     ; 0.7 unit, 17.5 uA rate step while rate is high
xsu7 rate_p rate_b tail_p vdd sg13_lv_pmos w=5.6u l=0.13u ng=1    ; drain-side switch, density of xsu1
xmuc steer_p cas_p tail_p vdd sg13_lv_pmos w=128u l=0.2u ng=8     ; cascode, gm/ID 16 at 230 uA
xmup vctrl upb steer_p vdd sg13_lv_pmos w=18.4u l=0.13u ng=4      ; steering, under 80 mV at 244 uA, vctrl 0.8 V, 125 C
xmud dummy up steer_p vdd sg13_lv_pmos w=18.4u l=0.13u ng=4       ; steering, same as xmup

* CODE AND BAND INVERTERS
xic0 icp0_b icp0 vdd vss sg13g2_inv_1
xic1 icp1_b icp1 vdd vss sg13g2_inv_1
xib0 band0_b band0 vdd vss sg13g2_inv_1
xib1 band1_b band1 vdd vss sg13g2_inv_1
xib2 band2_b band2 vdd vss sg13g2_inv_1
xir rate_b rate vdd vss sg13g2_inv_1

* DUMMY NODE FOLLOWER
* The off branch dumps into the dummy node, which this follower holds at vctrl.
* Long NMOS inputs are used because their low threshold keeps the pair alive
* with vctrl at 0.35 V and 125 C.
xba mirror_b vctrl tail_b vss sg13_lv_nmos w=16u l=1u ng=2        ; 20 uA, gm/ID 14, 1u for low Vth at 0.35 V
xbb dummy dummy tail_b vss sg13_lv_nmos w=16u l=1u ng=2           ; pair with xba
xbp1 mirror_b mirror_b vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1     ; mirror load, Vsg 0.45 V at 20 uA
xbp2 dummy mirror_b vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1        ; mirror load, same as xbp1
xbt tail_b gate_n vss vss sg13_lv_nmos w=8u l=0.5u ng=2           ; 1.6 units, 40 uA tail
xcd dummy vss cap_cmim w=36u l=36u                                ; 2 pF holds the dummy node through short pulses

* HOLD
* hold closes the gate filter bypasses and the filter bypass and connects the mid-rail divider. The
* PFD holds up and dn low meanwhile, so both currents flow through the dummy branch and the mirrors
* stay biased.
xih hold_b hold vdd vss sg13g2_inv_1
xpc clamp_top hold_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1       ; 3x xnc for equal on-resistance
xrc1 clamp_top vctrl vss rppd w=1u l=30u b=0                      ; 8 kOhm, 4 kOhm Thevenin to mid-rail
xrc2 vctrl clamp_bottom vss rppd w=1u l=30u b=0                   ; 8 kOhm, same as xrc1
xnc clamp_bottom hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; under 2 % of xrc2

* FILTER BYPASS
* Under hold Cz would charge through the filter's R as well as through the clamp's 4 kOhm. The
* switch shorts R, so Cz follows the clamp. In lock its gate is at ground and vctrl and vz lie
* within millivolts of each other.
xsr vctrl hold vz vss sg13_lv_nmos w=8u l=0.13u ng=1              ; clamp settles from 0.80 V in 0.76 us at slow (1.68 us without, 0.95 us at 4 um)

.ends
