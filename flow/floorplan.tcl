# ----------------------------------------------------------------------------
# floorplan.tcl    rows, tracks and pins of a block
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
file mkdir $out_dir

# Libraries
write_tech_lef
read_lef $tech_lef
read_lef [file join $root lef vudra_site.lef]
foreach lef [lsort [glob [file join $root lef vudra_*.lef]]] {
    if {[file tail $lef] ne "vudra_site.lef"} {
        read_lef $lef
    }
}
read_liberty $liberty

# Netlist
read_verilog [file join $block_dir $block.v]
link_design $block
source [file join $block_dir floorplan.tcl]

# Rows
initialize_floorplan -die_area $die_area -core_area $core_area -site vudra_unit

# Tracks
make_tracks li1  -x_offset 0.24  -x_pitch 0.48 -y_offset 0.24  -y_pitch 0.48
make_tracks met1 -x_offset 0.185 -x_pitch 0.37 -y_offset 0.185 -y_pitch 0.37
make_tracks met2 -x_offset 0.24  -x_pitch 0.48 -y_offset 0.24  -y_pitch 0.48
make_tracks met3 -x_offset 0.37  -x_pitch 0.74 -y_offset 0.37  -y_pitch 0.74
make_tracks met4 -x_offset 0.48  -x_pitch 0.96 -y_offset 0.48  -y_pitch 0.96

# Pins
foreach {side names} $pin_sides {
    set_io_pin_constraint -pin_names $names -region $side:*
}
place_pins -hor_layers met3 -ver_layers met2

save_step 1_floorplan
