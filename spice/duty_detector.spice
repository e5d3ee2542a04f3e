.subckt duty_detector in_p in_n swap clk out vdd vss

* INPUT SWAP
xis swap_b swap vdd vss sg13g2_inv_1
xta_n in_p swap_b side_a vss sg13_lv_nmos w=1u l=0.13u ng=1        ; straight, small against the CML load
xta_p in_p swap side_a vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; straight, carries the CML high level
xxa_n in_n swap side_a vss sg13_lv_nmos w=1u l=0.13u ng=1          ; crossed
xxa_p in_n swap_b side_a vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; crossed
xtb_n in_n swap_b side_b vss sg13_lv_nmos w=1u l=0.13u ng=1        ; straight
xtb_p in_n swap side_b vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; straight
xxb_n in_p swap side_b vss sg13_lv_nmos w=1u l=0.13u ng=1          ; crossed
xxb_p in_p swap_b side_b vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; crossed

* LOW-PASS
* The larger capacitor sits first, so the second section barely loads the
* first and the slow pole stays near 4.3 ns.
xra1 side_a filter_a vss rppd w=0.5u l=9.5u b=0                    ; 5 kOhm
xca1 filter_a vss cap_cmim w=13.7u l=13.7u                         ; 0.28 pF, 1.4 ns with xra1
xra2 filter_a average_a vss rppd w=0.5u l=26.6u b=0                ; 14 kOhm
xca2 average_a vss cap_cmim w=11.5u l=11.5u                        ; 0.2 pF, 2.8 ns with xra2, absorbs kickback
xrb1 side_b filter_b vss rppd w=0.5u l=9.5u b=0                    ; same as side a
xcb1 filter_b vss cap_cmim w=13.7u l=13.7u                         ; same as side a
xrb2 filter_b average_b vss rppd w=0.5u l=26.6u b=0                ; same as side a
xcb2 average_b vss cap_cmim w=11.5u l=11.5u                        ; same as side a

* COMPARATOR
* Its offset sets how far the straight and swapped searches stray from the centre code (3.4 mV a
* code). With every device at 1 um by 0.13 um it flipped 18.6 mV sigma off balance (comparator_offset,
* tt, 40 samples) and a search could reach its rail; these sizes give 2.9 to 3.0 mV at every corner.
* Each device counts: the latch pairs and precharge switches as much as the input pair, and a weak
* tail keeps the input pair near weak inversion. A decision has a whole 120 MHz cycle.
xct tail clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1              ; clocked tail, weak: low overdrive on the input pair
xc1 x1 average_a tail vss sg13_lv_nmos w=8u l=0.5u ng=2            ; input, 4 um2; 60 fF beside the 0.2 pF averaging capacitor
xc2 x2 average_b tail vss sg13_lv_nmos w=8u l=0.5u ng=2            ; input, same as xc1
xc3 out_p out_n x1 vss sg13_lv_nmos w=4u l=0.5u ng=1               ; NMOS latch pair, 2 um2
xc4 out_n out_p x2 vss sg13_lv_nmos w=4u l=0.5u ng=1               ; NMOS latch pair, 2 um2
xc5 out_p out_n vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1              ; PMOS latch pair, 2 um2
xc6 out_n out_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1              ; PMOS latch pair, 2 um2
xc7 out_p clk vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1                ; output precharge, long against release mismatch
xc8 out_n clk vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1                ; output precharge, long against release mismatch
xc9 x1 clk vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1                   ; internal precharge, no memory
xc10 x2 clk vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1                  ; internal precharge, no memory

* OUTPUT LATCH
* Inverters sit between the comparator and the latch. Both are in the same
* state at every decision, so the latch state cannot load one side more than
* the other and leave a hysteresis.
xbp set_p out_p vdd vss sg13g2_inv_1
xbn set_n out_n vdd vss sg13g2_inv_1
xset out set_n out_b vdd vss sg13g2_nor2_1
xrst out_b set_p out vdd vss sg13g2_nor2_1

.ends
