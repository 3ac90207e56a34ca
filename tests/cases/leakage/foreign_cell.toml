# a configuration naming a cell of another library
[library]
cells     = ["vudra_inv_1", "nokit_inv_1"]
schematic = "cells/{cell}/{cell}.cdl"
