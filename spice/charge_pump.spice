.subckt charge_pump up upb dn dnb icp0 icp1 hold vctrl ibias vdd vss

* NMOS REFERENCE
* ibias enters at the cascode gate line and the resistor drop sets the Vds of
* every NMOS source device, so the sources keep their saturation margin and the
* stack still fits under vctrl at 0.35 V.
xrn ibias gate_n vss rppd w=1u l=14u b=0                          ; 3.7 kOhm, source Vds 0.15 to 0.18 V
xmnc gate_n ibias ref_n vss sg13_lv_nmos w=10u l=0.2u ng=1        ; 1/4 of the output cascode, same density
xmn ref_n gate_n vss vss sg13_lv_nmos w=10u l=0.5u ng=2           ; 2 units of 25 uA, gm/ID 13, 4x Lmin for match

* PMOS REFERENCE
xmnf feed_n gate_n vss vss sg13_lv_nmos w=10u l=0.5u ng=2         ; copy of the reference, 50 uA into the PMOS side
xmnfc cas_p ibias feed_n vss sg13_lv_nmos w=10u l=0.2u ng=1       ; same cascode as the reference
xrp gate_p cas_p vss rppd w=1u l=14u b=0                          ; 3.7 kOhm, source Vsd 0.17 to 0.19 V
xmpc gate_p cas_p ref_p vdd sg13_lv_pmos w=28u l=0.2u ng=2        ; 1/4 of the output cascode, same density
xmp ref_p gate_p vdd vdd sg13_lv_pmos w=32u l=0.5u ng=2           ; 2 units of 25 uA, gm/ID 12.5, 4x Lmin for match

* DOWN CURRENT
* Codes give 193.75 / 200 / 206.25 / 212.5 uA. Bands, corners and compliance already spread the loop
* bandwidth over most of its window, so the codes only trim it; code 1 uses the base and bit 0 alone.
xmd0 tail_n gate_n vss vss sg13_lv_nmos w=35u l=0.5u ng=7         ; 7 units, 175 uA base
xmd1 bit0_n gate_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1          ; 1 unit, 25 uA for icp0
xmd2 bit1_n gate_n vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1        ; half unit, 12.5 uA for icp1
xmd3 bit2_n gate_n vss vss sg13_lv_nmos w=3.75u l=0.5u ng=1       ; 0.75 unit, 18.75 uA while icp0 is low
xsd1 bit0_n icp0 tail_n vss sg13_lv_nmos w=4u l=0.13u ng=1        ; drain-side switch, 10 mV drop at 125 C
xsd2 bit1_n icp1 tail_n vss sg13_lv_nmos w=2u l=0.13u ng=1        ; drain-side switch, half of xsd1
xsd3 bit2_n icp0_b tail_n vss sg13_lv_nmos w=3u l=0.13u ng=1      ; drain-side switch, 0.75 of xsd1
xmdc steer_n ibias tail_n vss sg13_lv_nmos w=40u l=0.2u ng=4      ; cascode, gm/ID 16 at 200 uA
xmdn vctrl dn steer_n vss sg13_lv_nmos w=8u l=0.13u ng=2          ; steering, under 60 mV at 212.5 uA, vctrl 0.35 V, 125 C
xmdd dummy dnb steer_n vss sg13_lv_nmos w=8u l=0.13u ng=2         ; steering, same as xmdn

* UP CURRENT
xmu0 tail_p gate_p vdd vdd sg13_lv_pmos w=112u l=0.5u ng=7        ; 7 units, 175 uA base
xmu1 bit0_p gate_p vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1         ; 1 unit, 25 uA for icp0
xmu2 bit1_p gate_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1          ; half unit, 12.5 uA for icp1
xmu3 bit2_p gate_p vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1         ; 0.75 unit, 18.75 uA while icp0 is low
xsu1 bit0_p icp0_b tail_p vdd sg13_lv_pmos w=8u l=0.13u ng=2      ; drain-side switch, 10 mV drop at 125 C
xsu2 bit1_p icp1_b tail_p vdd sg13_lv_pmos w=4u l=0.13u ng=1      ; drain-side switch, half of xsu1
xsu3 bit2_p icp0 tail_p vdd sg13_lv_pmos w=6u l=0.13u ng=1        ; drain-side switch, 0.75 of xsu1
xmuc steer_p cas_p tail_p vdd sg13_lv_pmos w=112u l=0.2u ng=8     ; cascode, gm/ID 16 at 200 uA
xmup vctrl upb steer_p vdd sg13_lv_pmos w=16u l=0.13u ng=4        ; steering, under 80 mV at 212.5 uA, vctrl 0.8 V, 125 C
xmud dummy up steer_p vdd sg13_lv_pmos w=16u l=0.13u ng=4         ; steering, same as xmup

* CODE INVERTERS
xic0 icp0_b icp0 vdd vss sg13g2_inv_1
xic1 icp1_b icp1 vdd vss sg13g2_inv_1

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
* hold pulls both mirror gate lines to their rails, so no current reaches
* vctrl, and connects the mid-rail divider.
xih hold_b hold vdd vss sg13g2_inv_1
xmh gate_n hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1            ; pulls the NMOS mirrors off
xph gate_p hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; pulls the PMOS mirrors off
xpc clamp_top hold_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1       ; 3x xnc for equal on-resistance
xrc1 clamp_top vctrl vss rppd w=1u l=30u b=0                      ; 8 kOhm, 4 kOhm Thevenin to mid-rail
xrc2 vctrl clamp_bottom vss rppd w=1u l=30u b=0                   ; 8 kOhm, same as xrc1
xnc clamp_bottom hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; under 2 % of xrc2

.ends
