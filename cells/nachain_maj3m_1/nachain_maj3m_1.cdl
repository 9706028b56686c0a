* nachain_maj3m_1: mirror majority gate and output inverter, X = AB + BC + CA
.SUBCKT nachain_maj3m_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O

* Pull-down network, XB low when A.B or C.(A+B)
MN_AB_A XB A N_AB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_AB_B N_AB B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_C XB C N_C VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_C_A N_C A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_C_B N_C B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* Pull-up network, the mirror of the pull-down
MP_AB_A XB A P_AB VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_AB_B P_AB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_C XB C P_C VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_C_A P_C A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_C_B P_C B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* Output inverter
MN_X X XB VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP_X X XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS
