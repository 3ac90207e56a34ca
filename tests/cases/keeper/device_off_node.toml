# a network device with no drain or source on NY
[[node]]
name   = "NY"
output = "Y"

[[network]]
name   = "pull-up"
node   = "NY"
device = "XMPA"
keeper = "XMNK"
inputs = {A = 0, B = 0, RESET_B = 1}
held   = 1
