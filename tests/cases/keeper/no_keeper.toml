# no keeper named
node   = "NY"
output = "Y"

[[network]]
name   = "pull-up"
device = "XMPB"
inputs = {A = 0, B = 0, RESET_B = 1}
held   = 1
