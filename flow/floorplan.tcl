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
initialize_floorplan -die_area $die_area -core_area $core_area -site $site_name

# Tracks
# li1, met1 and met2 carry the row template's own tracks, so that the cells'
# pins lie on routing tracks. met3 and met4 take the pitch of the technology
# LEF, offset by half of it as the lower layers are.
foreach {layer offset pitch} [list \
    li1  $track_x_offset $track_x_pitch \
    met1 $track_y_offset $track_y_pitch \
    met2 $track_x_offset $track_x_pitch] {
    make_tracks $layer -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch
}
foreach layer {met3 met4} {
    set dbu_pitch [[[ord::get_db_tech] findLayer $layer] getPitch]
    if {$dbu_pitch <= 0} {
        error "the technology LEF gives $layer no pitch"
    }
    set pitch [ord::dbu_to_microns $dbu_pitch]
    set offset [expr {$pitch / 2}]
    make_tracks $layer -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch
}

# Pins
place_block_pins

save_step 1_floorplan
