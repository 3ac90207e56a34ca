* vudra_drprop_1 without the hold-spacer keeper of NP_T
.SUBCKT vudra_drprop_1 A_F A_T B_F B_T VGND VNB VPB VPWR P_F P_T
XMPU_NP_T_1 NP_T_U1 B_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.550 l=0.150
XMPU_NP_T_2 NP_T_U2 A_T NP_T_U1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.550 l=0.150
XMPU_NP_T_3 NP_T_U3 A_F NP_T_U2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.550 l=0.150
XMPU_NP_T_4 NP_T B_T NP_T_U3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.550 l=0.150
XMKV_NP_T NP_T P_T KS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=1.000
XMPO1_NP_T NP_T_O NP_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.100 l=0.150
XMPO2_NP_T P_T NP_T NP_T_O VPB sky130_fd_pr__pfet_01v8_hvt w=1.100 l=0.150
XMNO_NP_T P_T NP_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMPU_NP_F_1 NP_F_U1 A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.550 l=0.150
XMPU_NP_F_2 NP_F_U2 B_T NP_F_U1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.550 l=0.150
XMPU_NP_F_3 NP_F_U3 B_F NP_F_U2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.550 l=0.150
XMPU_NP_F_4 NP_F A_T NP_F_U3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.550 l=0.150
XMKV_NP_F NP_F P_F KS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=1.000
XMKS_NP_F NP_F P_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.550 l=1.000
XMPO1_NP_F NP_F_O NP_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.100 l=0.150
XMPO2_NP_F P_F NP_F NP_F_O VPB sky130_fd_pr__pfet_01v8_hvt w=1.100 l=0.150
XMNO_NP_F P_F NP_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMKF_A_T KS A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMKF_A_F KS A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMKF_B_T KS B_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMKF_B_F KS B_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMNAT XT A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMNAF XF A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMNTF NP_T B_F XT VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMNFT NP_T B_T XF VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMNTT NP_F B_T XT VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMNFF NP_F B_F XF VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
.ENDS vudra_drprop_1
