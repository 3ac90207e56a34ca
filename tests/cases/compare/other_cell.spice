* another kit cell only
.subckt sky130_fd_sc_hd__xnor2_1 A B VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__xnor2_1
