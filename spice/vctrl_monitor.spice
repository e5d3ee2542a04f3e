.subckt vctrl_monitor vctrl clk high low vdd vss

* THRESHOLD LADDER
xr1 vdd ref_high vss rppd w=0.5u l=100u b=0                        ; 52 kOhm unit, 7.7 uA ladder
xr2 ref_high ref_low vss rppd w=0.5u l=100u b=0                    ; unit
xr3 ref_low vss vss rppd w=0.5u l=100u b=0                         ; unit
xch ref_high vss cap_cmim w=14u l=14u                              ; 0.3 pF against kickback
xcl ref_low vss cap_cmim w=14u l=14u                               ; 0.3 pF against kickback

* VCTRL ISOLATION
* The comparator inputs kick charge at 120 MHz. The RC keeps the ripple that
* reaches vctrl near 0.1 mV, at the cost of a 50 ns lag in the thresholds.
xrs vctrl sense vss rppd w=0.5u l=384u b=0                         ; 200 kOhm, light load on vctrl near the loop bandwidth
xcs sense vss cap_cmim w=12.9u l=12.9u                             ; 0.25 pF, 50 ns with xrs

* HIGH COMPARATOR
xht high_tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1           ; clocked tail
xh1 high_x1 sense high_tail vss sg13_lv_nmos w=1u l=0.5u ng=1      ; input, 0.5u for low Vth at 0.38 V, small for kickback
xh2 high_x2 ref_high high_tail vss sg13_lv_nmos w=1u l=0.5u ng=1   ; input, same as xh1
xh3 high_p high_n high_x1 vss sg13_lv_nmos w=1u l=0.13u ng=1       ; NMOS latch pair
xh4 high_n high_p high_x2 vss sg13_lv_nmos w=1u l=0.13u ng=1       ; NMOS latch pair
xh5 high_p high_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; PMOS latch pair
xh6 high_n high_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; PMOS latch pair
xh7 high_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1            ; output precharge
xh8 high_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1            ; output precharge
xh9 high_x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; internal precharge, no memory
xh10 high_x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1          ; internal precharge, no memory
xhs high high_b high_p vdd vss sg13g2_nand2_1
xhr high_b high high_n vdd vss sg13g2_nand2_1

* LOW COMPARATOR
* Its inputs sit near vdd/3, below the NMOS threshold at ss and -40 C. With 1/0.5 um inputs it did not
* resolve within half a clock period there and never flagged low, so they are 2/1 um.
xlt low_tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1            ; clocked tail
xl1 low_x1 ref_low low_tail vss sg13_lv_nmos w=2u l=1u ng=1        ; input, 1u for its lower Vth at 0.38 V and -40 C
xl2 low_x2 sense low_tail vss sg13_lv_nmos w=2u l=1u ng=1          ; input, same as xl1
xl3 low_p low_n low_x1 vss sg13_lv_nmos w=1u l=0.13u ng=1          ; NMOS latch pair
xl4 low_n low_p low_x2 vss sg13_lv_nmos w=1u l=0.13u ng=1          ; NMOS latch pair
xl5 low_p low_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             ; PMOS latch pair
xl6 low_n low_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             ; PMOS latch pair
xl7 low_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1             ; output precharge
xl8 low_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1             ; output precharge
xl9 low_x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1            ; internal precharge, no memory
xl10 low_x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; internal precharge, no memory
xls low low_b low_p vdd vss sg13g2_nand2_1
xlr low_b low low_n vdd vss sg13g2_nand2_1

.ends
