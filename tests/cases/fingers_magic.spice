* two devices drawn as fingers, in the form Magic writes them
.subckt pair a b g vss
X0 a g mid vss sg13_lv_nmos ad=0.2p pd=1.7u as=0.3p ps=2.2u w=1.35u l=0.13u pre_layout=0
X1 mid g a vss sg13_lv_nmos ad=0.2p pd=1.7u as=0.3p ps=2.2u w=1.35u l=0.13u pre_layout=0
X2 b g mid vss sg13_lv_nmos ad=0.2p pd=1.7u as=0.2p ps=1.7u w=2u l=0.13u pre_layout=0
X3 vss a vss rppd l=3.5u w=2.2u
C0 a vss 1.5e-15
.ends
