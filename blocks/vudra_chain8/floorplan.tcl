# ----------------------------------------------------------------------------
# floorplan.tcl    die, core, pins and straps of vudra_chain8
# ----------------------------------------------------------------------------

# Die and core
# The core corner sits on the row (3.33 um), met1 (0.37 um) and site
# (0.48 um) grids, so the cells' own tracks line up with the routing tracks.
set die_area      {0 0 69.12 59.94}
set core_area     {5.76 6.66 63.36 53.28}

# Power straps on met4
set strap_width   1.60
set strap_pitch   15.36
set strap_offset  3.84

# Pins
# Operands enter at the bottom and carries leave at the top, in the
# direction of the ripple.
set operand_pins {}
foreach bus {A_T A_F B_T B_F} {
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend operand_pins "$bus\[$bit\]"
    }
}
set carry_pins {}
foreach bus {CO_T CO_F} {
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend carry_pins "$bus\[$bit\]"
    }
}
set pin_sides [list \
    bottom $operand_pins \
    left   {CI_T CI_F ACK RESET_B} \
    top    $carry_pins]
