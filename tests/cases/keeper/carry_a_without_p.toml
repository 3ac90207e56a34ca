# the early path of NCO_T taken with P_F low, so A is valid without P
[[node]]
name          = "NCO_T"
output        = "CO_T"

[[node]]
name          = "NCO_F"
output        = "CO_F"

[[network]]
name          = "NCO_T pull-up"
node          = "NCO_T"
device        = "XMPT4"
keeper        = "XMNKT"
inputs        = {A_F = 0, A_T = 0, CI_F = 0, CI_T = 0, P_F = 0, P_T = 0}
held          = 1
other_outputs = {CO_F = 0}

[[network]]
name          = "NCO_T P_F.A_T"
node          = "NCO_T"
device        = "XMNAT"
keeper        = "XMPKT"
inputs        = {A_F = 0, A_T = 1, CI_F = 0, CI_T = 0, P_F = 0, P_T = 0}
held          = 0
other_outputs = {CO_F = 0}
