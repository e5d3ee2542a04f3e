.subckt bias en ivco idiq idiv1 idiv2 ic2c ipump vdd vss

* BETA MULTIPLIER
xm1 nbias nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=1              ; 20 uA, gm/ID 16, 4x Lmin
xm2 core nbias degen vss sg13_lv_nmos w=32u l=0.5u ng=4            ; K = 4 against xm1
xrs degen vss vss rppd w=1u l=14.8u b=0                            ; 3.9 kOhm, sets the 20 uA core and gm
xp1 core core vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1               ; 20 uA, gm/ID 12, 4x Lmin
xp2 nbias core vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1              ; same as xp1

* START-UP
* A weak pull-up holds kick high until the core conducts, and kick then drags
* the PMOS gate line down to leave the zero-current state.
xsl kick en_b vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1               ; weak, under 1 uA
xsx kick nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1               ; overpowers xsl once nbias is up
xsk core kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1                ; kick into the PMOS gate line
xsd kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             ; holds kick low while disabled

* ENABLE
xinv en_b en vdd vss sg13g2_inv_1
xoffp core en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               ; PMOS gate line to vdd while disabled
xoffn nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1            ; NMOS gate line to vss while disabled

* VCO OUTPUT
xpvco ivco core vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3             ; 2.5 x core, 50 uA

* V/R REFERENCE
* The OTA forces vdd/2 across xrv through xpr, so the mirrored current is
* vdd/(2 R) and the I R products of the CML loads follow vdd.
xrd1 vdd vref vss rppd w=0.5u l=115u b=0                           ; 60 kOhm, 10 uA divider
xrd2 vref divide_off vss rppd w=0.5u l=115u b=0                    ; same as xrd1, vref = vdd/2
xdoff divide_off en vss vss sg13_lv_nmos w=2u l=0.13u ng=1         ; divider off while disabled
xot ota_tail nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=1           ; 20 uA tail, copy of xm1
xoa ota_mirror sense ota_tail vss sg13_lv_nmos w=8u l=0.5u ng=1    ; 10 uA, gm/ID 17
xob vr_gate vref ota_tail vss sg13_lv_nmos w=8u l=0.5u ng=1        ; same as xoa
xopa ota_mirror ota_mirror vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1   ; mirror load, near the gate line voltage
xopb vr_gate ota_mirror vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1      ; mirror load
xpr sense vr_gate vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3           ; 50 uA, gm/ID 12, same as the outputs
xrv sense vss vss rppd w=1u l=47.2u b=0                            ; 12 kOhm, 50 uA at vdd/2
xcg vdd vr_gate cap_cmim w=40u l=40u                               ; 2.4 pF, dominant pole and gate filter
xvroff vr_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; gate line to vdd while disabled

* CML OUTPUTS
xpdiq idiq vr_gate vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3          ; 1:1, 50 uA
xpdiv1 idiv1 vr_gate vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3        ; 1:1, 50 uA
xpdiv2 idiv2 vr_gate vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3        ; 1:1, 50 uA
xpc2c ic2c vr_gate vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3          ; 1:1, 50 uA

* PUMP REFERENCE
* The pump has a V/R reference of its own, a copy of the one above on the same vdd/2, whose
* resistor has an rsil share. rsil's +3100 ppm/K against rppd's +170 makes Icp fall 5 to 7 % at
* 125 C and rise 4 to 6 % at -40 C against the filter's all-rppd R, so the loop's gain falls
* where the tank's gain peaks (hot) and rises where it flattens (cold). A share of 0.24 centres
* the loop's spread in its design targets. With rsil at the other process corner to rppd, Icp
* moves about 8 % more, which the targets still allow. The CML tails keep the rppd-only
* reference above.
xqt pump_tail nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=1          ; 20 uA tail, copy of xot
xqa pump_mirror pump_sense pump_tail vss sg13_lv_nmos w=8u l=0.5u ng=1   ; same as xoa
xqb pump_gate vref pump_tail vss sg13_lv_nmos w=8u l=0.5u ng=1     ; same as xob
xqpa pump_mirror pump_mirror vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 ; same as xopa
xqpb pump_gate pump_mirror vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1   ; same as xopb
xqr pump_sense pump_gate vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3    ; 50 uA, same as xpr
xqv pump_sense pump_share vss rppd w=1u l=35.8u b=0                ; 9.27 kOhm, 0.76 of the reference
xqs pump_share vss vss rsil w=1u l=425.2u b=0                      ; 2.93 kOhm, 0.24 of the reference
xqc vdd pump_gate cap_cmim w=40u l=40u                             ; 2.4 pF, same as xcg
xqoff pump_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; gate line to vdd while disabled

* PUMP OUTPUT
xppump ipump pump_gate vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3      ; 1:1, 50 uA at tt and 27 C

.ends
