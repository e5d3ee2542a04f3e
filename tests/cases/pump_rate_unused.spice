.subckt charge_pump up upb dn dnb icp0 icp1 band0 band1 band2 rate hold vctrl vz ibias vdd vss
* rate is a port alone
xmup out upb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; rate not here either
xmdn out dnb vss vss sg13_lv_nmos w=1u
+ l=0.5u ng=1
rleak out vz 1e9
.ends charge_pump

.subckt other a rate vss
xm1 a rate vss vss sg13_lv_nmos w=1u l=0.13u
.ends other
