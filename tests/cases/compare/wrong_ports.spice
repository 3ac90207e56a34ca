* the output named Y instead of X
.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__xor2_1
