# ----------------------------------------------------------------------------
# case_triple.char.toml    and test cell whose three inputs switch together
# ----------------------------------------------------------------------------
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
