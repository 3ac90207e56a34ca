# one device named as both sides
[[node]]
name   = "NY"
output = "Y"

[[network]]
name   = "pull-down"
node   = "NY"
device = "XMNA"
keeper = "XMNA"
inputs = {A = 1, B = 1, RESET_B = 1}
held   = 0
