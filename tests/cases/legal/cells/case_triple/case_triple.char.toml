# ----------------------------------------------------------------------------
# case_triple.char.toml    and test cell whose three inputs switch together
# ----------------------------------------------------------------------------
loads = [0.0005, 0.002, 0.006, 0.016, 0.04]
legal = "!(A ^ B) & !(B ^ C)"

[[input]]
name = "A"

[[input]]
name = "B"

[[input]]
name = "C"

[[output]]
name     = "Y"
function = "A & B & C"

[[arc]]
from  = "A"
to    = "Y"
sense = "positive_unate"

[[arc]]
from  = "B"
to    = "Y"
sense = "positive_unate"

[[arc]]
from  = "C"
to    = "Y"
sense = "positive_unate"
