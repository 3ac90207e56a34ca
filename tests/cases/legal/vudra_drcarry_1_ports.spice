* ----------------------------------------------------------------------------
* vudra_drcarry_1_ports.spice    ports of the carry gate, no devices
* ----------------------------------------------------------------------------
.subckt vudra_drcarry_1 A_F A_T CI_F CI_T P_F P_T VGND VNB VPB VPWR CO_F CO_T
.ends vudra_drcarry_1
