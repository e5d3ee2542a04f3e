.subckt cml_to_cmos in_p in_n out ibias vdd vss

* BIAS
xmbias ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; 12.5 uA/um, ibias at 0.47 V (0.43 to 0.50 V over corners), L 0.5 for match
xmtail tail ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ; 2x the diode for a 100 uA tail, Vdsat 0.25 V at slow

* INPUT PAIR
xminp dp in_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; gm/ID 10 at balance, fT 25 GHz, steers the tail with 0.3 V differential
xminn dn in_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as xminp

* PMOS MIRRORS
* Both sides are mirrored to the output, so mid swings rail to rail although the input sits near vdd.
xmdp dp dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 25 uA/um at full tail, Vsg 0.72 V at slow keeps the pair out of the tail's headroom
xmdn dn dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as xmdp
xmop mid dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 1:1, sources 100 uA into mid
xmon sink dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 1:1, feeds the NMOS mirror

* NMOS MIRROR
xmsink sink sink vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 50 uA/um at 100 uA, Vgs 0.66 V, fT 37 GHz
xmpull mid sink vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 1:1, sinks 100 uA from mid

* INVERTERS
* The first inverter's threshold is set high because mid falls through two mirrors and rises
* through one. This centres the duty within 1 % at every corner.
xmp_i1 mid_b mid vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 ; ratio 2.6 sets the duty
xmn_i1 mid_b mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small, mid carries only 100 uA
xmp_i2 out mid_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the TSPC clock input, about 6 fF
xmn_i2 out mid_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half of xmp_i2 for equal edges

.ends
