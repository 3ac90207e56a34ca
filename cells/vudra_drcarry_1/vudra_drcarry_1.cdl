* ----------------------------------------------------------------------------
* vudra_drcarry_1.cdl    schematic of the dual-rail carry gate
* ----------------------------------------------------------------------------
.SUBCKT vudra_drcarry_1 A_F A_T CI_F CI_T P_F P_T VGND VNB VPB VPWR CO_F CO_T
*.PININFO A_F:I A_T:I CI_F:I CI_T:I P_F:I P_T:I VGND:I VNB:I VPB:I VPWR:I CO_F:O CO_T:O

* spacer-sensing pull-up of NCO_T, on P and CI only
XMPT1 UT1 CI_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMPT2 UT2 CI_T UT1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMPT3 UT3 P_T UT2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMPT4 NCO_T P_F UT3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* spacer-sensing pull-up of NCO_F
XMPF1 UF1 CI_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMPF2 UF2 P_T UF1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMPF3 UF3 CI_T UF2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMPF4 NCO_F P_F UF3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* pull-down: P to VGND, CI steering under P true, A under P false
XMNPT XT P_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNPF XF P_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCT NCO_T CI_T XT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCF NCO_F CI_F XT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNAT NCO_T A_T XF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNAF NCO_F A_F XF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* hold-valid keeper, its foot on P and CI
XMNKT NCO_T CO_T KS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.00
XMNKF NCO_F CO_F KS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.00
XMNKPT KS P_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNKPF KS P_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNKCT KS CI_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNKCF KS CI_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* hold-spacer keeper
XMPKT NCO_T CO_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.00
XMPKF NCO_F CO_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.00

* outputs with stacked pull-ups
XMPOT1 OT NCO_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
XMPOT2 CO_T NCO_T OT VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
XMNOT CO_T NCO_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPOF1 OF NCO_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
XMPOF2 CO_F NCO_F OF VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
XMNOF CO_F NCO_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS vudra_drcarry_1
