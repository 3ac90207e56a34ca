# a device the cell does not have
[[node]]
name   = "NY"
output = "Y"

[[network]]
name   = "pull-up"
node   = "NY"
device = "XMPZ"
keeper = "XMNK"
inputs = {A = 0, B = 0, RESET_B = 1}
held   = 1
