# CO[5] of the first operand goes valid 21 ns after the last input
stop = 105

[[operand]]
a         = 0x06
b         = 0x02
ci        = 0
start     = 5
ack       = 28
release   = 53
co_valid  = {5 = 21.0}

[[operand]]
a         = 0xff
b         = 0x00
ci        = 1
start     = 55
ack       = 78
release   = 103
rise      = {ci_t = 1.5}
latency   = true
