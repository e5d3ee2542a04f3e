.subckt charge_pump up upb dn dnb icp0 icp1 band0 band1 band2 rate hold vctrl vz ibias vdd vss
xmup out upb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
* rate step of the base current, on a continuation line
xmstep ibias gate_step
+ RATE vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends charge_pump
