# no networks
node   = "NY"
output = "Y"
