# ----------------------------------------------------------------------------
# vudra_c2r_1.char.toml    a C-element said to hold Y low with A and B high
# ----------------------------------------------------------------------------

loads = [0.0005, 0.002, 0.006, 0.016, 0.04]

# A and B high hold the node here, and a low RESET_B sets it, so the state
# A & B & RESET_B & !IQ is a held state that the schematic drives high.
stable = [
    { A = 1, B = 1, RESET_B = 1, IQ = 0 },
    { A = 0, B = 0, RESET_B = 1, IQ = 0 },
    { A = 1, B = 1, RESET_B = 1, IQ = 1 },
    { A = 1, B = 0, RESET_B = 1, IQ = 0 },
    { A = 0, B = 1, RESET_B = 1, IQ = 0 },
    { A = 1, B = 0, RESET_B = 1, IQ = 1 },
    { A = 0, B = 1, RESET_B = 1, IQ = 1 },
    { A = 0, B = 0, RESET_B = 0, IQ = 1 },
    { A = 1, B = 0, RESET_B = 0, IQ = 1 },
    { A = 0, B = 1, RESET_B = 0, IQ = 1 },
    { A = 1, B = 1, RESET_B = 0, IQ = 1 },
]

[[input]]
name = "A"

[[input]]
name = "B"

[[input]]
name = "RESET_B"

[[output]]
name     = "Y"
function = "IQ"

[[statetable]]
inputs = ["A", "B", "RESET_B"]
nodes  = ["IQ"]
table  = [
    "-  -  L  :  -  :  H",
    "H  H  H  :  -  :  N",
    "L  L  H  :  -  :  L",
    "H  L  H  :  -  :  N",
    "L  H  H  :  -  :  N",
]

[[arc]]
from  = "A"
to    = "Y"
sense = "positive_unate"
edge  = "fall"
when  = "!B & RESET_B"

[[arc]]
from  = "B"
to    = "Y"
sense = "positive_unate"
edge  = "fall"
when  = "!A & RESET_B"

[[arc]]
from  = "RESET_B"
to    = "Y"
sense = "negative_unate"
edge  = "rise"

[[arc]]
from  = "RESET_B"
to    = "Y"
sense = "negative_unate"
edge  = "fall"
when  = "!A & !B"
