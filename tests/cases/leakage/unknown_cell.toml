# a configuration naming a cell with no description
[library]
cells     = ["vudra_inv_1", "vudra_nand9_1"]
schematic = "cells/{cell}/{cell}.cdl"
