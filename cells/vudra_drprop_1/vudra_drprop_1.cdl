* ----------------------------------------------------------------------------
* vudra_drprop_1.cdl    schematic of the dual-rail propagate gate
* ----------------------------------------------------------------------------
.SUBCKT vudra_drprop_1 A_F A_T B_F B_T VGND VNB VPB VPWR P_F P_T
*.PININFO A_F:I A_T:I B_F:I B_T:I VGND:I VNB:I VPB:I VPWR:I P_F:O P_T:O

* spacer-sensing pull-up of NP_T
XMPT1 UT1 B_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPT2 UT2 A_T UT1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPT3 UT3 A_F UT2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPT4 NP_T B_T UT3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15

* spacer-sensing pull-up of NP_F
XMPF1 UF1 A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPF2 UF2 B_T UF1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPF3 UF3 B_F UF2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPF4 NP_F A_T UF3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15

* shared pull-down, A to VGND and B steering
XMNAT XT A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNAF XF A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNTF NP_T B_F XT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNTT NP_F B_T XT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNFT NP_T B_T XF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNFF NP_F B_F XF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* hold-valid keeper, one foot for both rails
XMNKT NP_T P_T KS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.00
XMNKF NP_F P_F KS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.00
XMNKAT KS A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNKAF KS A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNKBT KS B_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNKBF KS B_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* hold-spacer keeper
XMPKT NP_T P_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.00
XMPKF NP_F P_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.00

* outputs with stacked pull-ups
XMPOT1 OT NP_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
XMPOT2 P_T NP_T OT VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
XMNOT P_T NP_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPOF1 OF NP_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
XMPOF2 P_F NP_F OF VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
XMNOF P_F NP_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS vudra_drprop_1
