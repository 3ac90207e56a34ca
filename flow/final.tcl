# ----------------------------------------------------------------------------
# final.tcl    database, DEF and netlist of a routed block
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
load_step 5_route

# Reports
report_design_area
check_placement

# Views
save_step 6_final
write_def [file join $out_dir 6_final.def]
write_verilog [file join $out_dir 6_final.v]
write_abstract_lef -bloat_occupied_layers [file join $out_dir $block.lef]
