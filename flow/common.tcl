# ----------------------------------------------------------------------------
# common.tcl    paths and helpers shared by the flow steps
# ----------------------------------------------------------------------------

# Paths
set block      $::env(BLOCK)
set root       [file normalize [file join [file dirname [info script]] ..]]
set block_dir  [file join $root blocks $block]
set out_dir    [file join $root build $block]
if {[info exists ::env(BLOCK_DIR)]} {
    set block_dir $::env(BLOCK_DIR)
}
if {[info exists ::env(BLOCK_OUT)]} {
    set out_dir $::env(BLOCK_OUT)
}
set platform   [file join $::env(FLOW_HOME) platforms sky130hs]
set tech_lef   [file join $out_dir sky130hs_wells.tlef]
set liberty    [file join $root lib vudra__tt_025C_1v80.lib]
set tap_master vudra_tapvpwrvgnd_1

# Row template
# The site, tracks, rails and tap distance come from the file that the site
# generator writes into build/ with vudra_site.lef.
set site_tcl   [file join $root build vudra_site.tcl]
if {![file isfile $site_tcl]} {
    error "$site_tcl is missing; run make cells"
}
source $site_tcl

# Lengths of whole sites and rows, in um
proc sites {count} {
    global site_width
    format %.3f [expr {$count * $site_width}]
}

proc rows {count} {
    global row_height
    format %.3f [expr {$count * $row_height}]
}

# Technology LEF with the well layers
# The cell LEF puts VPB on nwell and VNB on pwell, which the hs technology
# LEF leaves undefined. The two masterslice layers are added, as the kit's
# own technology LEF defines them, to a copy made here in build/.
proc write_tech_lef {} {
    global platform tech_lef
    set source [open [file join $platform lef sky130_fd_sc_hs.tlef]]
    set text [read $source]
    close $source
    set at [string first "\nLAYER li1\n" $text]
    if {$at < 0} {
        error "no LAYER li1 in the sky130hs technology LEF"
    }
    set wells ""
    foreach {name type} {nwell NWELL pwell PWELL} {
        append wells "\nLAYER $name\n  TYPE MASTERSLICE ;\n"
        append wells "  PROPERTY LEF58_TYPE \"TYPE $type ;\" ;\nEND $name\n"
    }
    set target [open $tech_lef w]
    puts -nonewline $target "[string range $text 0 $at]$wells[string range $text [expr {$at + 1}] end]"
    close $target
}

# Steps
proc load_step {name} {
    global out_dir liberty
    read_db [file join $out_dir $name.odb]
    read_liberty $liberty
}

proc save_step {name} {
    global out_dir
    write_db [file join $out_dir $name.odb]
}

# Pins
# Pins sit on met3 at the left and right sides and on met2 at the top and
# bottom, each side as the block's floorplan lists them.
proc place_block_pins {} {
    global pin_sides
    foreach {side names} $pin_sides {
        set_io_pin_constraint -pin_names $names -region $side:*
    }
    place_pins -hor_layers met3 -ver_layers met2
}

# Supply nets
proc connect_supplies {} {
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
    global_connect
}
