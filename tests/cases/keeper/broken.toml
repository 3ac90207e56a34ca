# a network cut short
node   = "NY"
output = "Y"

[[network]]
name   = "pull-up"
device = "XMPB
