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

* vudra_drprop_1
vpwr_drprop_1_1 pwr_drprop_1_1 0 {vdd}
xdrprop_1_1 vgnd vgnd vgnd vgnd vgnd vgnd pwr_drprop_1_1 pwr_drprop_1_1 drprop_1_1_p_f drprop_1_1_p_t vudra_drprop_1
vpwr_drprop_1_2 pwr_drprop_1_2 0 {vdd}
xdrprop_1_2 vgnd vhigh vhigh vgnd vgnd vgnd pwr_drprop_1_2 pwr_drprop_1_2 drprop_1_2_p_f drprop_1_2_p_t vudra_drprop_1
vhint_drprop_1_2_p_f drprop_1_2_p_f hint_drprop_1_2_p_f 0
rhint_drprop_1_2_p_f hint_drprop_1_2_p_f vgnd 1k
vhint_drprop_1_2_p_t drprop_1_2_p_t hint_drprop_1_2_p_t 0
rhint_drprop_1_2_p_t hint_drprop_1_2_p_t pwr_drprop_1_2 1k
vpwr_drprop_1_3 pwr_drprop_1_3 0 {vdd}
xdrprop_1_3 vhigh vgnd vgnd vhigh vgnd vgnd pwr_drprop_1_3 pwr_drprop_1_3 drprop_1_3_p_f drprop_1_3_p_t vudra_drprop_1
vhint_drprop_1_3_p_f drprop_1_3_p_f hint_drprop_1_3_p_f 0
rhint_drprop_1_3_p_f hint_drprop_1_3_p_f vgnd 1k
vhint_drprop_1_3_p_t drprop_1_3_p_t hint_drprop_1_3_p_t 0
rhint_drprop_1_3_p_t hint_drprop_1_3_p_t pwr_drprop_1_3 1k
vpwr_drprop_1_4 pwr_drprop_1_4 0 {vdd}
xdrprop_1_4 vgnd vhigh vgnd vhigh vgnd vgnd pwr_drprop_1_4 pwr_drprop_1_4 drprop_1_4_p_f drprop_1_4_p_t vudra_drprop_1
vhint_drprop_1_4_p_f drprop_1_4_p_f hint_drprop_1_4_p_f 0
rhint_drprop_1_4_p_f hint_drprop_1_4_p_f pwr_drprop_1_4 1k
vhint_drprop_1_4_p_t drprop_1_4_p_t hint_drprop_1_4_p_t 0
rhint_drprop_1_4_p_t hint_drprop_1_4_p_t vgnd 1k
vpwr_drprop_1_5 pwr_drprop_1_5 0 {vdd}
xdrprop_1_5 vhigh vgnd vhigh vgnd vgnd vgnd pwr_drprop_1_5 pwr_drprop_1_5 drprop_1_5_p_f drprop_1_5_p_t vudra_drprop_1
vhint_drprop_1_5_p_f drprop_1_5_p_f hint_drprop_1_5_p_f 0
rhint_drprop_1_5_p_f hint_drprop_1_5_p_f pwr_drprop_1_5 1k
vhint_drprop_1_5_p_t drprop_1_5_p_t hint_drprop_1_5_p_t 0
rhint_drprop_1_5_p_t hint_drprop_1_5_p_t vgnd 1k
vpwr_drprop_1_6 pwr_drprop_1_6 0 {vdd}
xdrprop_1_6 vgnd vhigh vgnd vgnd vgnd vgnd pwr_drprop_1_6 pwr_drprop_1_6 drprop_1_6_p_f drprop_1_6_p_t vudra_drprop_1
vhint_drprop_1_6_p_f drprop_1_6_p_f hint_drprop_1_6_p_f 0
rhint_drprop_1_6_p_f hint_drprop_1_6_p_f vgnd 1k
vhint_drprop_1_6_p_t drprop_1_6_p_t hint_drprop_1_6_p_t 0
rhint_drprop_1_6_p_t hint_drprop_1_6_p_t vgnd 1k
vpwr_drprop_1_7 pwr_drprop_1_7 0 {vdd}
xdrprop_1_7 vgnd vhigh vgnd vgnd vgnd vgnd pwr_drprop_1_7 pwr_drprop_1_7 drprop_1_7_p_f drprop_1_7_p_t vudra_drprop_1
vhint_drprop_1_7_p_f drprop_1_7_p_f hint_drprop_1_7_p_f 0
rhint_drprop_1_7_p_f hint_drprop_1_7_p_f vgnd 1k
vhint_drprop_1_7_p_t drprop_1_7_p_t hint_drprop_1_7_p_t 0
rhint_drprop_1_7_p_t hint_drprop_1_7_p_t pwr_drprop_1_7 1k
vpwr_drprop_1_8 pwr_drprop_1_8 0 {vdd}
xdrprop_1_8 vgnd vhigh vgnd vgnd vgnd vgnd pwr_drprop_1_8 pwr_drprop_1_8 drprop_1_8_p_f drprop_1_8_p_t vudra_drprop_1
vhint_drprop_1_8_p_f drprop_1_8_p_f hint_drprop_1_8_p_f 0
rhint_drprop_1_8_p_f hint_drprop_1_8_p_f pwr_drprop_1_8 1k
vhint_drprop_1_8_p_t drprop_1_8_p_t hint_drprop_1_8_p_t 0
rhint_drprop_1_8_p_t hint_drprop_1_8_p_t vgnd 1k
vpwr_drprop_1_9 pwr_drprop_1_9 0 {vdd}
xdrprop_1_9 vhigh vgnd vgnd vgnd vgnd vgnd pwr_drprop_1_9 pwr_drprop_1_9 drprop_1_9_p_f drprop_1_9_p_t vudra_drprop_1
vhint_drprop_1_9_p_f drprop_1_9_p_f hint_drprop_1_9_p_f 0
rhint_drprop_1_9_p_f hint_drprop_1_9_p_f vgnd 1k
vhint_drprop_1_9_p_t drprop_1_9_p_t hint_drprop_1_9_p_t 0
rhint_drprop_1_9_p_t hint_drprop_1_9_p_t vgnd 1k
vpwr_drprop_1_10 pwr_drprop_1_10 0 {vdd}
xdrprop_1_10 vhigh vgnd vgnd vgnd vgnd vgnd pwr_drprop_1_10 pwr_drprop_1_10 drprop_1_10_p_f drprop_1_10_p_t vudra_drprop_1
vhint_drprop_1_10_p_f drprop_1_10_p_f hint_drprop_1_10_p_f 0
rhint_drprop_1_10_p_f hint_drprop_1_10_p_f vgnd 1k
vhint_drprop_1_10_p_t drprop_1_10_p_t hint_drprop_1_10_p_t 0
rhint_drprop_1_10_p_t hint_drprop_1_10_p_t pwr_drprop_1_10 1k
vpwr_drprop_1_11 pwr_drprop_1_11 0 {vdd}
xdrprop_1_11 vhigh vgnd vgnd vgnd vgnd vgnd pwr_drprop_1_11 pwr_drprop_1_11 drprop_1_11_p_f drprop_1_11_p_t vudra_drprop_1
vhint_drprop_1_11_p_f drprop_1_11_p_f hint_drprop_1_11_p_f 0
rhint_drprop_1_11_p_f hint_drprop_1_11_p_f pwr_drprop_1_11 1k
vhint_drprop_1_11_p_t drprop_1_11_p_t hint_drprop_1_11_p_t 0
rhint_drprop_1_11_p_t hint_drprop_1_11_p_t vgnd 1k
vpwr_drprop_1_12 pwr_drprop_1_12 0 {vdd}
xdrprop_1_12 vgnd vgnd vgnd vhigh vgnd vgnd pwr_drprop_1_12 pwr_drprop_1_12 drprop_1_12_p_f drprop_1_12_p_t vudra_drprop_1
vhint_drprop_1_12_p_f drprop_1_12_p_f hint_drprop_1_12_p_f 0
rhint_drprop_1_12_p_f hint_drprop_1_12_p_f vgnd 1k
vhint_drprop_1_12_p_t drprop_1_12_p_t hint_drprop_1_12_p_t 0
rhint_drprop_1_12_p_t hint_drprop_1_12_p_t vgnd 1k
vpwr_drprop_1_13 pwr_drprop_1_13 0 {vdd}
xdrprop_1_13 vgnd vgnd vgnd vhigh vgnd vgnd pwr_drprop_1_13 pwr_drprop_1_13 drprop_1_13_p_f drprop_1_13_p_t vudra_drprop_1
vhint_drprop_1_13_p_f drprop_1_13_p_f hint_drprop_1_13_p_f 0
rhint_drprop_1_13_p_f hint_drprop_1_13_p_f vgnd 1k
vhint_drprop_1_13_p_t drprop_1_13_p_t hint_drprop_1_13_p_t 0
rhint_drprop_1_13_p_t hint_drprop_1_13_p_t pwr_drprop_1_13 1k
vpwr_drprop_1_14 pwr_drprop_1_14 0 {vdd}
xdrprop_1_14 vgnd vgnd vgnd vhigh vgnd vgnd pwr_drprop_1_14 pwr_drprop_1_14 drprop_1_14_p_f drprop_1_14_p_t vudra_drprop_1
vhint_drprop_1_14_p_f drprop_1_14_p_f hint_drprop_1_14_p_f 0
rhint_drprop_1_14_p_f hint_drprop_1_14_p_f pwr_drprop_1_14 1k
vhint_drprop_1_14_p_t drprop_1_14_p_t hint_drprop_1_14_p_t 0
rhint_drprop_1_14_p_t hint_drprop_1_14_p_t vgnd 1k
vpwr_drprop_1_15 pwr_drprop_1_15 0 {vdd}
xdrprop_1_15 vgnd vgnd vhigh vgnd vgnd vgnd pwr_drprop_1_15 pwr_drprop_1_15 drprop_1_15_p_f drprop_1_15_p_t vudra_drprop_1
vhint_drprop_1_15_p_f drprop_1_15_p_f hint_drprop_1_15_p_f 0
rhint_drprop_1_15_p_f hint_drprop_1_15_p_f vgnd 1k
vhint_drprop_1_15_p_t drprop_1_15_p_t hint_drprop_1_15_p_t 0
rhint_drprop_1_15_p_t hint_drprop_1_15_p_t vgnd 1k
vpwr_drprop_1_16 pwr_drprop_1_16 0 {vdd}
xdrprop_1_16 vgnd vgnd vhigh vgnd vgnd vgnd pwr_drprop_1_16 pwr_drprop_1_16 drprop_1_16_p_f drprop_1_16_p_t vudra_drprop_1
vhint_drprop_1_16_p_f drprop_1_16_p_f hint_drprop_1_16_p_f 0
rhint_drprop_1_16_p_f hint_drprop_1_16_p_f vgnd 1k
vhint_drprop_1_16_p_t drprop_1_16_p_t hint_drprop_1_16_p_t 0
rhint_drprop_1_16_p_t hint_drprop_1_16_p_t pwr_drprop_1_16 1k
vpwr_drprop_1_17 pwr_drprop_1_17 0 {vdd}
xdrprop_1_17 vgnd vgnd vhigh vgnd vgnd vgnd pwr_drprop_1_17 pwr_drprop_1_17 drprop_1_17_p_f drprop_1_17_p_t vudra_drprop_1
vhint_drprop_1_17_p_f drprop_1_17_p_f hint_drprop_1_17_p_f 0
rhint_drprop_1_17_p_f hint_drprop_1_17_p_f pwr_drprop_1_17 1k
vhint_drprop_1_17_p_t drprop_1_17_p_t hint_drprop_1_17_p_t 0
rhint_drprop_1_17_p_t hint_drprop_1_17_p_t vgnd 1k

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

* vudra_drprop_1 state 1: A_F 0, A_T 0, B_F 0, B_T 0, P_F 0, P_T 0
let level = v(drprop_1_1_p_f) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 1 settled with P_F at $&level of vdd"
  quit 1
end
let level = v(drprop_1_1_p_t) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 1 settled with P_T at $&level of vdd"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_1) * 1e12
echo "vudra_drprop_1 state 1: A_F 0, A_T 0, B_F 0, B_T 0, P_F 0, P_T 0"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 2: A_F 0, A_T 1, B_F 1, B_T 0, P_F 0, P_T 1 held
let level = v(drprop_1_2_p_f) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 2 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_2_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 2 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_2_p_t) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 2 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_2_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 2 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_2) * 1e12
echo "vudra_drprop_1 state 2: A_F 0, A_T 1, B_F 1, B_T 0, P_F 0, P_T 1 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 3: A_F 1, A_T 0, B_F 0, B_T 1, P_F 0, P_T 1 held
let level = v(drprop_1_3_p_f) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 3 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_3_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 3 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_3_p_t) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 3 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_3_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 3 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_3) * 1e12
echo "vudra_drprop_1 state 3: A_F 1, A_T 0, B_F 0, B_T 1, P_F 0, P_T 1 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 4: A_F 0, A_T 1, B_F 0, B_T 1, P_F 1, P_T 0 held
let level = v(drprop_1_4_p_f) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 4 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_4_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 4 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_4_p_t) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 4 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_4_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 4 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_4) * 1e12
echo "vudra_drprop_1 state 4: A_F 0, A_T 1, B_F 0, B_T 1, P_F 1, P_T 0 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 5: A_F 1, A_T 0, B_F 1, B_T 0, P_F 1, P_T 0 held
let level = v(drprop_1_5_p_f) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 5 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_5_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 5 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_5_p_t) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 5 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_5_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 5 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_5) * 1e12
echo "vudra_drprop_1 state 5: A_F 1, A_T 0, B_F 1, B_T 0, P_F 1, P_T 0 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 6: A_F 0, A_T 1, B_F 0, B_T 0, P_F 0, P_T 0 held
let level = v(drprop_1_6_p_f) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 6 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_6_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 6 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_6_p_t) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 6 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_6_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 6 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_6) * 1e12
echo "vudra_drprop_1 state 6: A_F 0, A_T 1, B_F 0, B_T 0, P_F 0, P_T 0 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 7: A_F 0, A_T 1, B_F 0, B_T 0, P_F 0, P_T 1 held
let level = v(drprop_1_7_p_f) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 7 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_7_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 7 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_7_p_t) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 7 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_7_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 7 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_7) * 1e12
echo "vudra_drprop_1 state 7: A_F 0, A_T 1, B_F 0, B_T 0, P_F 0, P_T 1 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 8: A_F 0, A_T 1, B_F 0, B_T 0, P_F 1, P_T 0 held
let level = v(drprop_1_8_p_f) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 8 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_8_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 8 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_8_p_t) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 8 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_8_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 8 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_8) * 1e12
echo "vudra_drprop_1 state 8: A_F 0, A_T 1, B_F 0, B_T 0, P_F 1, P_T 0 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 9: A_F 1, A_T 0, B_F 0, B_T 0, P_F 0, P_T 0 held
let level = v(drprop_1_9_p_f) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 9 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_9_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 9 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_9_p_t) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 9 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_9_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 9 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_9) * 1e12
echo "vudra_drprop_1 state 9: A_F 1, A_T 0, B_F 0, B_T 0, P_F 0, P_T 0 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 10: A_F 1, A_T 0, B_F 0, B_T 0, P_F 0, P_T 1 held
let level = v(drprop_1_10_p_f) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 10 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_10_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 10 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_10_p_t) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 10 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_10_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 10 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_10) * 1e12
echo "vudra_drprop_1 state 10: A_F 1, A_T 0, B_F 0, B_T 0, P_F 0, P_T 1 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 11: A_F 1, A_T 0, B_F 0, B_T 0, P_F 1, P_T 0 held
let level = v(drprop_1_11_p_f) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 11 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_11_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 11 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_11_p_t) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 11 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_11_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 11 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_11) * 1e12
echo "vudra_drprop_1 state 11: A_F 1, A_T 0, B_F 0, B_T 0, P_F 1, P_T 0 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 12: A_F 0, A_T 0, B_F 0, B_T 1, P_F 0, P_T 0 held
let level = v(drprop_1_12_p_f) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 12 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_12_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 12 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_12_p_t) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 12 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_12_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 12 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_12) * 1e12
echo "vudra_drprop_1 state 12: A_F 0, A_T 0, B_F 0, B_T 1, P_F 0, P_T 0 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 13: A_F 0, A_T 0, B_F 0, B_T 1, P_F 0, P_T 1 held
let level = v(drprop_1_13_p_f) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 13 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_13_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 13 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_13_p_t) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 13 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_13_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 13 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_13) * 1e12
echo "vudra_drprop_1 state 13: A_F 0, A_T 0, B_F 0, B_T 1, P_F 0, P_T 1 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 14: A_F 0, A_T 0, B_F 0, B_T 1, P_F 1, P_T 0 held
let level = v(drprop_1_14_p_f) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 14 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_14_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 14 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_14_p_t) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 14 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_14_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 14 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_14) * 1e12
echo "vudra_drprop_1 state 14: A_F 0, A_T 0, B_F 0, B_T 1, P_F 1, P_T 0 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 15: A_F 0, A_T 0, B_F 1, B_T 0, P_F 0, P_T 0 held
let level = v(drprop_1_15_p_f) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 15 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_15_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 15 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_15_p_t) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 15 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_15_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 15 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_15) * 1e12
echo "vudra_drprop_1 state 15: A_F 0, A_T 0, B_F 1, B_T 0, P_F 0, P_T 0 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 16: A_F 0, A_T 0, B_F 1, B_T 0, P_F 0, P_T 1 held
let level = v(drprop_1_16_p_f) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 16 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_16_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 16 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_16_p_t) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 16 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_16_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 16 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_16) * 1e12
echo "vudra_drprop_1 state 16: A_F 0, A_T 0, B_F 1, B_T 0, P_F 0, P_T 1 held"
echo "drprop_1_pw = $&leakage"

* vudra_drprop_1 state 17: A_F 0, A_T 0, B_F 1, B_T 0, P_F 1, P_T 0 held
let level = v(drprop_1_17_p_f) / supply
if level lt 0.9
  echo "Error: vudra_drprop_1 state 17 settled with P_F at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_17_p_f))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 17 does not hold P_F; its hint carries $&hint A"
  quit 1
end
let level = v(drprop_1_17_p_t) / supply
if level gt 0.1
  echo "Error: vudra_drprop_1 state 17 settled with P_T at $&level of vdd"
  quit 1
end
let hint = abs(i(vhint_drprop_1_17_p_t))
if hint gt 1e-09
  echo "Error: vudra_drprop_1 state 17 does not hold P_T; its hint carries $&hint A"
  quit 1
end
let leakage = -supply * i(vpwr_drprop_1_17) * 1e12
echo "vudra_drprop_1 state 17: A_F 0, A_T 0, B_F 1, B_T 0, P_F 1, P_T 0 held"
echo "drprop_1_pw = $&leakage"

.endc
.end
