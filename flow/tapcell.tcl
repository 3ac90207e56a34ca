# ----------------------------------------------------------------------------
# tapcell.tcl    well taps at the latch-up distance
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
load_step 1_floorplan

# Taps
# tapcell staggers alternate rows by the distance it is given and repeats
# each row at twice it, so it is given half the template's tap distance.
tapcell -distance [expr {$tap_distance / 2}] -tapcell_master $tap_master -tap_prefix TAP_

save_step 2_tapcell
