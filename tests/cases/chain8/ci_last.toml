# CI_F is the last input edge each way; CO[7] moves 19.9 ns after it
stop = 105

[[operand]]
a         = 0x06
b         = 0x02
ci        = 0
start     = 5
ack       = 28
release   = 53
rise      = {a_t_1 = 1.2, ci_f = 1.9}
fall      = {a_t_1 = 2.2, ci_f = 2.9}
co_valid  = {7 = 19.9}
co_spacer = {7 = 19.9}

[[operand]]
a         = 0xff
b         = 0x00
ci        = 1
start     = 55
ack       = 78
release   = 103
rise      = {ci_t = 1.5}
latency   = true
