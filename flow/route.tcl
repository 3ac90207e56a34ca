# ----------------------------------------------------------------------------
# route.tcl    global and detailed routing on met1 to met4
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
load_step 4_place

# Layers
# li1 carries no signal wire; the router reaches the li1 pins by mcon.
set_routing_layers -signal met1-met4

# Routing
global_route -guide_file [file join $out_dir 5_route.guide]
# Placement has no seed and runs the same every time; the router's is fixed.
detailed_route -output_drc [file join $out_dir 5_route_drc.rpt] -or_seed 17 -verbose 1

set violations [detailed_route_num_drvs]
puts "router violations $violations"
if {$violations > 0} {
    error "the detailed router left $violations violations"
}

save_step 5_route
