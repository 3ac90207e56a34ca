# a held level of 2
[[node]]
name   = "NY"
output = "Y"

[[network]]
name   = "pull-up"
node   = "NY"
device = "XMPB"
keeper = "XMNK"
inputs = {A = 0, B = 0, RESET_B = 1}
held   = 2
