* nachain_tmrlat_1: three latches voted, transparent while GATE is high, Q = D
.SUBCKT nachain_tmrlat_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O

* Latch 1. DB1 is the complement of D, the transmission gate writes it into
* M1 while GATE is high, R1 = D, and the clocked inverter holds M1 while
* GATE is low.
MN_D1 DB1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_D1 DB1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_G1 GN1 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_G1 GN1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_T1 M1 GATE DB1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_T1 M1 GN1 DB1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_R1 R1 M1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_R1 R1 M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_K1 M1 GN1 NK1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_KR1 NK1 R1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_K1 M1 GATE PK1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_KR1 PK1 R1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* Latch 2
MN_D2 DB2 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_D2 DB2 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_G2 GN2 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_G2 GN2 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_T2 M2 GATE DB2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_T2 M2 GN2 DB2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_R2 R2 M2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_R2 R2 M2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_K2 M2 GN2 NK2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_KR2 NK2 R2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_K2 M2 GATE PK2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_KR2 PK2 R2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* Latch 3
MN_D3 DB3 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_D3 DB3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_G3 GN3 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_G3 GN3 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_T3 M3 GATE DB3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_T3 M3 GN3 DB3 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_R3 R3 M3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_R3 R3 M3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_K3 M3 GN3 NK3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_KR3 NK3 R3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_K3 M3 GATE PK3 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_KR3 PK3 R3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* Mirror majority of R1, R2 and R3, QB low when the majority is high
MN_V12_1 QB R1 N_V12 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_V12_2 N_V12 R2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_V3 QB R3 N_V3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_V3_1 N_V3 R1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_V3_2 N_V3 R2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_V12_1 QB R1 P_V12 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_V12_2 P_V12 R2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_V3 QB R3 P_V3 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_V3_1 P_V3 R1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_V3_2 P_V3 R2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* Output inverter
MN_Q Q QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP_Q Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS
