# a network on a node that no [[node]] entry names
[[node]]
name   = "NP_T"
output = "P_T"

[[node]]
name   = "NP_F"
output = "P_F"

[[network]]
name          = "NP_T pull-up"
node          = "NP_Q"
device        = "XMPT4"
keeper        = "XMNKT"
inputs        = {A_F = 0, A_T = 0, B_F = 0, B_T = 0}
held          = 1
other_outputs = {P_F = 0}
