# ----------------------------------------------------------------------------
# tapcell.tcl    well taps at the latch-up distance
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
load_step 1_floorplan

# Taps
# tapcell staggers alternate rows by the distance and repeats each row at
# twice it, so 13.44 um gives taps 26.88 um (56 sites) apart in a row.
tapcell -distance 13.44 -tapcell_master $tap_master -tap_prefix TAP_

save_step 2_tapcell
