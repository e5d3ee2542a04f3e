Coil differential inductance and Q at 7.68 GHz
* cells: coil

* The centre tap sits on an AC ground, as it does on vdd in the core.
vtap ct 0 {vdd}
xcoil tank_p tank_n ct coil
idrive tank_n tank_p dc 0 ac 1

.control
let frequency = 7.68e9
ac lin 1 $&frequency $&frequency
let z = v(tank_p) - v(tank_n)
let omega = 2*pi*frequency
let coil_q = imag(z)/real(z)
let coil_l_nh = imag(z)/omega*1e9
let coil_rp_ohm = (real(z)^2 + imag(z)^2)/real(z)
echo "coil_q = $&coil_q"
echo "coil_l_nh = $&coil_l_nh"
echo "coil_rp_ohm = $&coil_rp_ohm"

* SELF-RESONANCE
ac dec 50 1e9 100e9
let z = v(tank_p) - v(tank_n)
let reactance = imag(z)
meas ac coil_srf_hz when reactance=0 cross=1
.endc

.end
