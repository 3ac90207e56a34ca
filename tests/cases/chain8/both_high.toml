# p_f_4 pulses high while p_t_4 is high
stop = 105

[[operand]]
a         = 0x06
b         = 0x02
ci        = 0
start     = 5
ack       = 28
release   = 53

[[operand]]
a         = 0xff
b         = 0x00
ci        = 1
start     = 55
ack       = 78
release   = 103
rise      = {ci_t = 1.5}
latency   = true

[[pulse]]
rail = "p_f_4"
up   = 62
down = 63
