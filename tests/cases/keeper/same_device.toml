# one device named as both sides
node   = "NY"
output = "Y"

[[network]]
name   = "pull-down"
device = "XMNA"
keeper = "XMNA"
inputs = {A = 1, B = 1, RESET_B = 1}
held   = 0
