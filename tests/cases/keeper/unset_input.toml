# RESET_B left unset
node   = "NY"
output = "Y"

[[network]]
name   = "pull-up"
device = "XMPB"
keeper = "XMNK"
inputs = {A = 0, B = 0}
held   = 1
