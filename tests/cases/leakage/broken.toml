# a state cut short
[[cell]]
name   = "vudra_inv_1"
states = [{A = 0, Y = 
