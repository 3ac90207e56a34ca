# no keeper named
[[node]]
name   = "NY"
output = "Y"

[[network]]
name   = "pull-up"
node   = "NY"
device = "XMPB"
inputs = {A = 0, B = 0, RESET_B = 1}
held   = 1
