# ----------------------------------------------------------------------------
# vudra_inv_1.char.toml    an inverter described as a buffer
# ----------------------------------------------------------------------------

# The description is legal, so only the leakage deck's level check stops it.
loads = [0.0005, 0.002, 0.006, 0.016, 0.04]

[[input]]
name = "A"

[[output]]
name     = "Y"
function = "A"

[[arc]]
from  = "A"
to    = "Y"
sense = "positive_unate"
