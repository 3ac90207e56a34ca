* ----------------------------------------------------------------------------
* vudra_c2r_1.cdl    schematic of the C-element with reset
* ----------------------------------------------------------------------------
.SUBCKT vudra_c2r_1 A B RESET_B VGND VNB VPB VPWR Y
*.PININFO A:I B:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I Y:O

* pull-up of NY, B next to NY
XMPA M1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPB NY B M1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPR NY RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=1.00

* pull-down of NY above the reset foot, A next to NY
XMNA NY A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB N1 B F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNR F RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* keeper
XMPK NY Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=1.00
XMNK NY Y K VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.00
XMNKA K A F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNKB K B F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output with a stacked pull-up
XMPO1 O1 NY VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
XMPO2 Y NY O1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
XMNO Y NY VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS vudra_c2r_1
