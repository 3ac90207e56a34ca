# ----------------------------------------------------------------------------
# floorplan.tcl    die, core, pins and straps of vudra_invchain
# ----------------------------------------------------------------------------

# Die and core
# The core corner sits on the row (3.33 um), met1 (0.37 um) and site
# (0.48 um) grids, so the cells' own tracks line up with the routing tracks.
set die_area      {0 0 53.76 39.96}
set core_area     {5.76 6.66 48.00 33.30}

# Power straps on met4
set strap_width   1.60
set strap_pitch   15.36
set strap_offset  3.84

# Pins, two sides each
set pin_sides {
    left    {A[0] A[1] A[2] A[3] RESET_B CO_T[0] CO_T[1] CO_F[0] CO_F[1]}
    top     {A[4] A[5] A[6] A[7] C[0] C[1] C[2] C[3]}
    right   {Y[0] Y[1] Y[2] Y[3] P_T[0] P_T[1] P_T[2] P_T[3]}
    bottom  {Y[4] Y[5] Y[6] Y[7] C[4] C[5] C[6] C[7] P_F[0] P_F[1] P_F[2] P_F[3]}
}
