# a pull-down device of NP_T named for NP_F
[[node]]
name   = "NP_T"
output = "P_T"

[[node]]
name   = "NP_F"
output = "P_F"

[[network]]
name          = "NP_F A_T.B_F"
node          = "NP_F"
device        = "XMNTF"
keeper        = "XMPKF"
inputs        = {A_F = 0, A_T = 1, B_F = 1, B_T = 0}
held          = 0
other_outputs = {P_T = 0}
