# ----------------------------------------------------------------------------
# place.tcl    placement and fill of a block
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
load_step 3_pdn
source [file join $block_dir floorplan.tcl]

# Pins
# The floorplan placed the pins before any cell, so they are placed again
# once the cells have settled, and the cells once more against them.
global_placement -skip_io
place_block_pins

# Placement
global_placement
detailed_placement

# Fill
# The tap doubles as the filler, because a one-site gap between two n-wells
# breaks nwell.2a (1.27 um) and leaves a well untapped.
filler_placement $tap_master
connect_supplies
check_placement -verbose

save_step 4_place
