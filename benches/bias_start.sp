Bias start-up from enable and from a supply ramp, output currents into NMOS diodes
* cells: bias sg13g2_inv_1 sg13g2_buf_2

.param ramp=0

* SUPPLY AND ENABLE
* With ramp=0 the supply is up and en rises at 100 ns. With ramp=1 en is tied
* high through the buffer and the supply ramps from 0 at 20 ns to full at 1.02 us,
* and start-up is counted from the start of the ramp.
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 20n {vdd*(1-ramp)} 1.02u {vdd})
ven en_src 0 pwl(0 {vdd*ramp} 100n {vdd*ramp} 100.1n {vdd} 2u {vdd})
xen en en_src vdd 0 sg13g2_buf_2

* DEVICE
xbias en ivco idiq idiv1 idiv2 ic2c ipump vdd 0 bias

* BLOCK INPUT DIODES
* Currents are read as the channel current of each diode, because trap
* integration rings in the gate-charge current that an ammeter would add.
xd_vco ivco ivco 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_diq idiq idiq 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div1 idiv1 idiv1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_div2 idiv2 idiv2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_c2c ic2c ic2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xd_pump ipump ipump 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

.option method=trap rshunt=1e12
.control
* Vectors that must outlive an analysis are made in the const plot.
let start_ns = vector(2)
let index = 0
while index < 2
  alterparam ramp = $&index
  reset
  save all @n.xd_vco.nsg13_lv_nmos[ids] @n.xd_diq.nsg13_lv_nmos[ids] @n.xd_div1.nsg13_lv_nmos[ids]
  save @n.xd_div2.nsg13_lv_nmos[ids] @n.xd_c2c.nsg13_lv_nmos[ids] @n.xd_pump.nsg13_lv_nmos[ids]
  tran 0.2n 2u 0 1n
  set result = $curplot
  let ivco_ua = @n.xd_vco.nsg13_lv_nmos[ids]*1e6
  let idiq_ua = @n.xd_diq.nsg13_lv_nmos[ids]*1e6
  let idiv1_ua = @n.xd_div1.nsg13_lv_nmos[ids]*1e6
  let idiv2_ua = @n.xd_div2.nsg13_lv_nmos[ids]*1e6
  let ic2c_ua = @n.xd_c2c.nsg13_lv_nmos[ids]*1e6
  let ipump_ua = @n.xd_pump.nsg13_lv_nmos[ids]*1e6
  let supply_ua = -i(vsupply)*1e6

  * Start-up ends when the slowest output stays within 2 % of its final value.
  let event = 100n - index*80n
  let settle = 0
  foreach name ivco_ua idiq_ua idiv1_ua idiv2_ua ic2c_ua ipump_ua
    meas tran final_$name avg $name from=1.9u to=2u
    let error_$name = abs($name/final_$name - 1)
    meas tran settle_$name when error_$name=0.02 cross=last
    let settle = (settle + settle_$name + abs(settle - settle_$name))/2
  end
  let settle_ns = (settle - event)*1e9
  meas tran supply_final_ua avg supply_ua from=1.9u to=2u
  let outputs = ivco_ua + idiq_ua + idiv1_ua + idiv2_ua + ic2c_ua + ipump_ua
  meas tran off_ua max outputs from=20n to=95n
  let off_na = off_ua*1e3
  setplot const
  let start_ns[index] = {$result}.settle_ns
  if index = 0
    let ivco_final = {$result}.final_ivco_ua
    let idiq_final = {$result}.final_idiq_ua
    let idiv1_final = {$result}.final_idiv1_ua
    let idiv2_final = {$result}.final_idiv2_ua
    let ic2c_final = {$result}.final_ic2c_ua
    let ipump_final = {$result}.final_ipump_ua
    let supply_final = {$result}.supply_final_ua
    let off_leak = {$result}.off_na
  end
  let index = index + 1
end

let start_en = start_ns[0]
let start_ramp = start_ns[1]
echo "ivco_ua = $&ivco_final"
echo "idiq_ua = $&idiq_final"
echo "idiv1_ua = $&idiv1_final"
echo "idiv2_ua = $&idiv2_final"
echo "ic2c_ua = $&ic2c_final"
echo "ipump_ua = $&ipump_final"
echo "supply_ua = $&supply_final"
echo "disabled_outputs_na = $&off_leak"
echo "start_from_en_ns = $&start_en"
echo "start_from_ramp_ns = $&start_ramp"
.endc
.end
