# no networks
[[node]]
name   = "NY"
output = "Y"
