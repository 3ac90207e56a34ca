# ----------------------------------------------------------------------------
# pdn.tcl    met1 rails and met4 straps
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
load_step 2_tapcell
source [file join $block_dir floorplan.tcl]

# Supplies
connect_supplies
set_voltage_domain -name CORE -power VPWR -ground VGND

# Grid
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid core -layers {met1 met4}
pdngen

save_step 3_pdn
