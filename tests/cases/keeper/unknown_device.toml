# a device the cell does not have
node   = "NY"
output = "Y"

[[network]]
name   = "pull-up"
device = "XMPZ"
keeper = "XMNK"
inputs = {A = 0, B = 0, RESET_B = 1}
held   = 1
