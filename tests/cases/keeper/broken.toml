# a network cut short
[[node]]
name   = "NY"
output = "Y"

[[network]]
name   = "pull-up"
node   = "NY"
device = "XMPB
