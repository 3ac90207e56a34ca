# RESET_B left unset
[[node]]
name   = "NY"
output = "Y"

[[network]]
name   = "pull-up"
node   = "NY"
device = "XMPB"
keeper = "XMNK"
inputs = {A = 0, B = 0}
held   = 1
