.subckt tspc_div2 clk out vdd vss

* INPUT STAGE
xmp1 n1 q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; stacked pull-up, 2x xmn1
xmp2 a clk n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as xmp1
xmn1 a q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; single pull-down

* PRECHARGE STAGE
xmp3 b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharges b within a 520 ps phase at slow
xmn2 b a n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; evaluate stack, works to 1.6 GHz at slow
xmn3 n2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as xmn2

* OUTPUT STAGE
xmp4 q b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as xmp3
xmn4 q clk n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as xmn2
xmn5 n3 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as xmn2

* OUTPUT BUFFER
xmp6 out q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives the next clock input or the PFD pin, about 5 fF
xmn6 out q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half of xmp6

* KEEPERS
* Every dynamic node is held, because leakage at 125 C in the fast corner (13 nA per um) empties
* a bare node in tens of ns, well inside the 500 ns phase of a 1 MHz clock. Node a is held low
* only through its own inverter. A keeper gated by clk or b would pull a down during the rising
* edge, before b has discharged, and stall the divider in the slow corner at -40 C.
xmkq_p q out vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; about 10 uA, 1000x the leakage and under 1/10 of the stage devices
xmkq_n q out vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; as xmkq_p
xmkb_p b q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; as xmkq_p
xmkb_n b q vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; as xmkq_p
xmpa a_b a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum inverter, drives one keeper gate
xmna a_b a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum width
xmka a a_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; as xmkq_p

.ends
