# a configuration of the carry gate alone, from its schematic
[library]
cells     = ["vudra_drcarry_1"]
schematic = "cells/{cell}/{cell}.cdl"
