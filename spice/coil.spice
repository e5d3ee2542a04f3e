.subckt coil tank_p tank_n ct

* WINDINGS
* The series loss carries the aluminium coefficient of the kit's parasitic wire resistor (TC1 3.53e-3/K),
* so Q falls at 125 C. Two coupled halves, 0.80 nH differential seen at 7.68 GHz with k = 0.5.
l_half_p tank_p mid_p 0.26n
r_half_p mid_p ct 1.49 tc1=3.53e-3  ; series loss for Q = 11 differential at 7.68 GHz, substrate loss included
l_half_n mid_n tank_n 0.26n
r_half_n ct mid_n 1.49 tc1=3.53e-3
k_halves l_half_p l_half_n 0.5
c_turns tank_p tank_n 5f  ; inter-turn capacitance

* OXIDE AND SUBSTRATE
* The substrate returns to the global ground because the cell has no substrate pin. Its resistance
* follows the lattice mobility of holes in lightly doped silicon (T^2.2 about 300 K), fitted as
* tc1 7.35e-3/K and tc2 1.48e-5/K^2 over -40 to 125 C.
c_oxide_p tank_p sub_p 30f
c_sub_p sub_p 0 15f
r_sub_p sub_p 0 400 tc1=7.35e-3 tc2=1.48e-5
c_oxide_n tank_n sub_n 30f
c_sub_n sub_n 0 15f
r_sub_n sub_n 0 400 tc1=7.35e-3 tc2=1.48e-5
.ends coil
