* nachain_dicelat_1: DICE latch, transparent while GATE is high, Q = D
.SUBCKT nachain_dicelat_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O

* Interlocked ring. Node Xi is pulled up by a pfet on X(i-1) and down by an
* nfet on X(i+1), and every node has the same nfet and pfet widths.
MN_X1 X1 X2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_X1 X1 X4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_X2 X2 X3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_X2 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_X3 X3 X4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_X3 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_X4 X4 X1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_X4 X4 X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* Transmission gates, D into X1 and X3, its complement into X2 and X4
MN_T1 X1 GATE D1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_T1 X1 GN1 D1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_T2 X2 GATE D2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_T2 X2 GN2 D2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_T3 X3 GATE D3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_T3 X3 GN3 D3 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_T4 X4 GATE D4 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_T4 X4 GN4 D4 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* GATE inverters, one for each transmission-gate pfet
MN_G1 GN1 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_G1 GN1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_G2 GN2 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_G2 GN2 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_G3 GN3 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_G3 GN3 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_G4 GN4 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_G4 GN4 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* D buffering. The D pin drives only the gates of DB's inverter and of the
* final inverters of X2 and X4. DB drives the final inverters of X1 and X3.
MN_DB DB D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_DB DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_D1 D1 DB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_D1 D1 DB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_D2 D2 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_D2 D2 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_D3 D3 DB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_D3 D3 DB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_D4 D4 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_D4 D4 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* Output inverter on X2
MN_Q Q X2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP_Q Q X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS
