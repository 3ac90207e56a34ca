# ----------------------------------------------------------------------------
# floorplan.tcl    die, core, pins and straps of vudra_chain8
# ----------------------------------------------------------------------------

# Die and core
# The core corner lies on whole sites and rows, so the cells' own tracks line
# up with the routing tracks.
set die_area      [list 0 0 [sites 144] [rows 18]]
set core_area     [list [sites 12] [rows 2] [sites 132] [rows 16]]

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
