# a held level of 2
node   = "NY"
output = "Y"

[[network]]
name   = "pull-up"
device = "XMPB"
keeper = "XMNK"
inputs = {A = 0, B = 0, RESET_B = 1}
held   = 2
