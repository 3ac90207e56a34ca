# the latency operand alone
stop = 55

[[operand]]
a         = 0xff
b         = 0x00
ci        = 1
start     = 5
ack       = 28
release   = 53
rise      = {ci_t = 1.5}
latency   = true
