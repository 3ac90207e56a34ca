# the latency operand alone, CI ahead of A_T[0]
stop = 55

[[operand]]
a         = 0xff
b         = 0x00
ci        = 1
start     = 5
ack       = 28
release   = 53
rise      = {ci_t = 0.5, a_t_0 = 1.2}
latency   = true
