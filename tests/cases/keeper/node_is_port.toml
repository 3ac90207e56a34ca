# the node named is a port
node   = "Y"
output = "Y"

[[network]]
name   = "pull-down"
device = "XMNA"
keeper = "XMPK"
inputs = {A = 1, B = 1, RESET_B = 1}
held   = 0
