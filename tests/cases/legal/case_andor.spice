* ----------------------------------------------------------------------------
* case_andor.spice    ports of the and-or test cell, no devices
* ----------------------------------------------------------------------------
.subckt case_andor A B C VGND VNB VPB VPWR Y
.ends case_andor
