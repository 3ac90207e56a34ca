# ----------------------------------------------------------------------------
# floorplan.tcl    floorplan of the unknown-cell case
# ----------------------------------------------------------------------------
set die_area      {0 0 19.2 19.98}
set core_area     {2.88 3.33 16.32 16.65}
set strap_width   1.60
set strap_pitch   7.68
set strap_offset  1.92
set pin_sides {
    left   {A}
    right  {Y}
}
