# the node named is a port
[[node]]
name   = "Y"
output = "Y"

[[network]]
name   = "pull-down"
node   = "Y"
device = "XMNA"
keeper = "XMPK"
inputs = {A = 1, B = 1, RESET_B = 1}
held   = 0
