# a cell with no schematic
[[cell]]
name   = "vudra_inv_1"
states = [{A = 0, Y = 1}, {A = 1, Y = 0}]

[[cell]]
name   = "vudra_c2r_1"
states = [{A = 0, B = 0, RESET_B = 1, Y = 0}]

[[cell]]
name   = "vudra_drprop_1"
states = [{A_F = 0, A_T = 0, B_F = 0, B_T = 0, P_F = 0, P_T = 0}]

[[cell]]
name   = "vudra_drcarry_1"
states = [{A_F = 0, A_T = 0, CI_F = 0, CI_T = 0, P_F = 0, P_T = 0, CO_F = 0, CO_T = 0}]

[[cell]]
name   = "vudra_tapvpwrvgnd_1"
reason = "no devices"
states = []

[[cell]]
name   = "vudra_nand9_1"
states = [{A = 0, Y = 1}]
