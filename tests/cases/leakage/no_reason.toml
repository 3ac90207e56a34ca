# a cell with no states and no reason
[[cell]]
name   = "vudra_inv_1"
states = [{A = 0, Y = 1}, {A = 1, Y = 0}]

[[cell]]
name   = "vudra_c2r_1"
states = [{A = 0, B = 0, RESET_B = 1, Y = 0}]

[[cell]]
name   = "vudra_tapvpwrvgnd_1"
states = []
