* leakage: written by benches/write_leakage.py from benches/leakage_states.toml for signoff/vudra_central.toml, do not edit
* ----------------------------------------------------------------------------
* leakage_vudra_central.sp    leakage of each cell in each state
* ----------------------------------------------------------------------------

* rails and input levels
vgnd vgnd 0 0
vhigh vhigh 0 {vdd}
.csparam supply = {vdd}

* vudra_inv_1
vpwr_inv_1_1 pwr_inv_1_1 0 {vdd}
xinv_1_1 vgnd vgnd vgnd pwr_inv_1_1 pwr_inv_1_1 inv_1_1_y vudra_inv_1
vpwr_inv_1_2 pwr_inv_1_2 0 {vdd}
xinv_1_2 vhigh vgnd vgnd pwr_inv_1_2 pwr_inv_1_2 inv_1_2_y vudra_inv_1

* vudra_c2r_1
vpwr_c2r_1_1 pwr_c2r_1_1 0 {vdd}
xc2r_1_1 vgnd vgnd vhigh vgnd vgnd pwr_c2r_1_1 pwr_c2r_1_1 c2r_1_1_y vudra_c2r_1
vpwr_c2r_1_2 pwr_c2r_1_2 0 {vdd}
xc2r_1_2 vhigh vhigh vhigh vgnd vgnd pwr_c2r_1_2 pwr_c2r_1_2 c2r_1_2_y vudra_c2r_1
vpwr_c2r_1_3 pwr_c2r_1_3 0 {vdd}
xc2r_1_3 vhigh vgnd vhigh vgnd vgnd pwr_c2r_1_3 pwr_c2r_1_3 c2r_1_3_y vudra_c2r_1
vhint_c2r_1_3_y c2r_1_3_y hint_c2r_1_3_y 0
rhint_c2r_1_3_y hint_c2r_1_3_y vgnd 1k
vpwr_c2r_1_4 pwr_c2r_1_4 0 {vdd}
xc2r_1_4 vhigh vgnd vhigh vgnd vgnd pwr_c2r_1_4 pwr_c2r_1_4 c2r_1_4_y vudra_c2r_1
vhint_c2r_1_4_y c2r_1_4_y hint_c2r_1_4_y 0
rhint_c2r_1_4_y hint_c2r_1_4_y pwr_c2r_1_4 1k
vpwr_c2r_1_5 pwr_c2r_1_5 0 {vdd}
xc2r_1_5 vgnd vhigh vhigh vgnd vgnd pwr_c2r_1_5 pwr_c2r_1_5 c2r_1_5_y vudra_c2r_1
vhint_c2r_1_5_y c2r_1_5_y hint_c2r_1_5_y 0
rhint_c2r_1_5_y hint_c2r_1_5_y vgnd 1k
vpwr_c2r_1_6 pwr_c2r_1_6 0 {vdd}
xc2r_1_6 vgnd vhigh vhigh vgnd vgnd pwr_c2r_1_6 pwr_c2r_1_6 c2r_1_6_y vudra_c2r_1
vhint_c2r_1_6_y c2r_1_6_y hint_c2r_1_6_y 0
rhint_c2r_1_6_y hint_c2r_1_6_y pwr_c2r_1_6 1k
vpwr_c2r_1_7 pwr_c2r_1_7 0 {vdd}
xc2r_1_7 vgnd vgnd vgnd vgnd vgnd pwr_c2r_1_7 pwr_c2r_1_7 c2r_1_7_y vudra_c2r_1
vpwr_c2r_1_8 pwr_c2r_1_8 0 {vdd}
xc2r_1_8 vhigh vgnd vgnd vgnd vgnd pwr_c2r_1_8 pwr_c2r_1_8 c2r_1_8_y vudra_c2r_1
vpwr_c2r_1_9 pwr_c2r_1_9 0 {vdd}
xc2r_1_9 vgnd vhigh vgnd vgnd vgnd pwr_c2r_1_9 pwr_c2r_1_9 c2r_1_9_y vudra_c2r_1
vpwr_c2r_1_10 pwr_c2r_1_10 0 {vdd}
xc2r_1_10 vhigh vhigh vgnd vgnd vgnd pwr_c2r_1_10 pwr_c2r_1_10 c2r_1_10_y vudra_c2r_1

.control
op

* vudra_inv_1 state 1: A 0, Y 1
let level = v(inv_1_1_y) / supply
if level lt 0.9
  echo "Error: vudra_inv_1 state 1 settled with Y at $&level of vdd"
  quit 1
end
let leakage = -supply * i(vpwr_inv_1_1) * 1e12
echo "vudra_inv_1 state 1: A 0, Y 1"
echo "inv_1_pw = $&leakage"

* vudra_inv_1 state 2: A 1, Y 0
let level = v(inv_1_2_y) / supply
if level gt 0.1
  echo "Error: vudra_inv_1 state 2 settled with Y at $&level of vdd"
  quit 1
end
let leakage = -supply * i(vpwr_inv_1_2) * 1e12
echo "vudra_inv_1 state 2: A 1, Y 0"
echo "inv_1_pw = $&leakage"

* vudra_c2r_1 state 1: A 0, B 0, RESET_B 1, Y 0
let level = v(c2r_1_1_y) / supply
if level gt 0.1
  echo "Error: vudra_c2r_1 state 1 settled with Y at $&level of vdd"
  quit 1
end
let leakage = -supply * i(vpwr_c2r_1_1) * 1e12
echo "vudra_c2r_1 state 1: A 0, B 0, RESET_B 1, Y 0"
echo "c2r_1_pw = $&leakage"

* vudra_c2r_1 state 2: A 1, B 1, RESET_B 1, Y 1
let level = v(c2r_1_2_y) / supply
if level lt 0.9
  echo "Error: vudra_c2r_1 state 2 settled with Y at $&level of vdd"
  quit 1
end
let leakage = -supply * i(vpwr_c2r_1_2) * 1e12
echo "vudra_c2r_1 state 2: A 1, B 1, RESET_B 1, Y 1"
echo "c2r_1_pw = $&leakage"

* vudra_c2r_1 state 3: A 1, B 0, RESET_B 1, Y 0 held
let level = v(c2r_1_3_y) / supply
if level gt 0.1
  echo "Error: vudra_c2r_1 state 3 settled with Y at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_c2r_1_3_y))
if hint gt 1e-09
  echo "Error: vudra_c2r_1 state 3 does not hold Y; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_c2r_1_3) * 1e12
echo "vudra_c2r_1 state 3: A 1, B 0, RESET_B 1, Y 0 held"
echo "c2r_1_pw = $&leakage"

* vudra_c2r_1 state 4: A 1, B 0, RESET_B 1, Y 1 held
let level = v(c2r_1_4_y) / supply
if level lt 0.9
  echo "Error: vudra_c2r_1 state 4 settled with Y at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_c2r_1_4_y))
if hint gt 1e-09
  echo "Error: vudra_c2r_1 state 4 does not hold Y; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_c2r_1_4) * 1e12
echo "vudra_c2r_1 state 4: A 1, B 0, RESET_B 1, Y 1 held"
echo "c2r_1_pw = $&leakage"

* vudra_c2r_1 state 5: A 0, B 1, RESET_B 1, Y 0 held
let level = v(c2r_1_5_y) / supply
if level gt 0.1
  echo "Error: vudra_c2r_1 state 5 settled with Y at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_c2r_1_5_y))
if hint gt 1e-09
  echo "Error: vudra_c2r_1 state 5 does not hold Y; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_c2r_1_5) * 1e12
echo "vudra_c2r_1 state 5: A 0, B 1, RESET_B 1, Y 0 held"
echo "c2r_1_pw = $&leakage"

* vudra_c2r_1 state 6: A 0, B 1, RESET_B 1, Y 1 held
let level = v(c2r_1_6_y) / supply
if level lt 0.9
  echo "Error: vudra_c2r_1 state 6 settled with Y at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_c2r_1_6_y))
if hint gt 1e-09
  echo "Error: vudra_c2r_1 state 6 does not hold Y; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_c2r_1_6) * 1e12
echo "vudra_c2r_1 state 6: A 0, B 1, RESET_B 1, Y 1 held"
echo "c2r_1_pw = $&leakage"

* vudra_c2r_1 state 7: A 0, B 0, RESET_B 0, Y 0
let level = v(c2r_1_7_y) / supply
if level gt 0.1
  echo "Error: vudra_c2r_1 state 7 settled with Y at $&level of vdd"
  quit 1
end
let leakage = -supply * i(vpwr_c2r_1_7) * 1e12
echo "vudra_c2r_1 state 7: A 0, B 0, RESET_B 0, Y 0"
echo "c2r_1_pw = $&leakage"

* vudra_c2r_1 state 8: A 1, B 0, RESET_B 0, Y 0
let level = v(c2r_1_8_y) / supply
if level gt 0.1
  echo "Error: vudra_c2r_1 state 8 settled with Y at $&level of vdd"
  quit 1
end
let leakage = -supply * i(vpwr_c2r_1_8) * 1e12
echo "vudra_c2r_1 state 8: A 1, B 0, RESET_B 0, Y 0"
echo "c2r_1_pw = $&leakage"

* vudra_c2r_1 state 9: A 0, B 1, RESET_B 0, Y 0
let level = v(c2r_1_9_y) / supply
if level gt 0.1
  echo "Error: vudra_c2r_1 state 9 settled with Y at $&level of vdd"
  quit 1
end
let leakage = -supply * i(vpwr_c2r_1_9) * 1e12
echo "vudra_c2r_1 state 9: A 0, B 1, RESET_B 0, Y 0"
echo "c2r_1_pw = $&leakage"

* vudra_c2r_1 state 10: A 1, B 1, RESET_B 0, Y 0
let level = v(c2r_1_10_y) / supply
if level gt 0.1
  echo "Error: vudra_c2r_1 state 10 settled with Y at $&level of vdd"
  quit 1
end
let leakage = -supply * i(vpwr_c2r_1_10) * 1e12
echo "vudra_c2r_1 state 10: A 1, B 1, RESET_B 0, Y 0"
echo "c2r_1_pw = $&leakage"

.endc
.end
