# ----------------------------------------------------------------------------
# case_andor.char.toml    and-or test cell whose B and C are never both high
# ----------------------------------------------------------------------------
loads = [0.0005, 0.002, 0.006, 0.016, 0.04]
legal = "!(B & C)"

[[input]]
name = "A"

[[input]]
name = "B"

[[input]]
name = "C"

[[output]]
name     = "Y"
function = "A & (B | C)"

# A moves Y with B or C high, never both
[[arc]]
from  = "A"
to    = "Y"
sense = "positive_unate"
when  = "B | C"

[[arc]]
from  = "B"
to    = "Y"
sense = "positive_unate"
when  = "A & !C"

[[arc]]
from  = "C"
to    = "Y"
sense = "positive_unate"
when  = "A & !B"
