* nachain_tmrlat_1: three transmission-gate latches and a mirror majority on
* their outputs, as planned in the architecture's Cells section. This netlist
* feeds the chaining case set until the cell's own CDL is written; device
* sizes are not final.
.SUBCKT nachain_tmrlat_1 D GATE Q VGND VNB VPB VPWR
*.PININFO D:I GATE:I Q:O VGND:I VNB:I VPB:I VPWR:I

* Latch 1: D and GATE inverters, transmission gate, storage and clocked feedback
MN_D1 DB1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_D1 DB1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MN_G1 GN1 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_G1 GN1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MN_T1 S1 GATE DB1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_T1 S1 GN1 DB1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_O1 O1 S1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_O1 O1 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MN_F1 S1 GN1 NF1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_FO1 NF1 O1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_F1 S1 GATE PF1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_FO1 PF1 O1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* Latch 2: D and GATE inverters, transmission gate, storage and clocked feedback
MN_D2 DB2 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_D2 DB2 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MN_G2 GN2 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_G2 GN2 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MN_T2 S2 GATE DB2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_T2 S2 GN2 DB2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_O2 O2 S2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_O2 O2 S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MN_F2 S2 GN2 NF2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_FO2 NF2 O2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_F2 S2 GATE PF2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_FO2 PF2 O2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* Latch 3: D and GATE inverters, transmission gate, storage and clocked feedback
MN_D3 DB3 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_D3 DB3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MN_G3 GN3 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_G3 GN3 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MN_T3 S3 GATE DB3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_T3 S3 GN3 DB3 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN_O3 O3 S3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_O3 O3 S3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MN_F3 S3 GN3 NF3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN_FO3 NF3 O3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP_F3 S3 GATE PF3 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP_FO3 PF3 O3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15

* Mirror majority of O1, O2 and O3, then the output inverter
MN_AB_A QB O1 N_AB VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN_AB_B N_AB O2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN_C QB O3 N_C VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN_C_A N_C O1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN_C_B N_C O2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP_AB_A QB O1 P_AB VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MP_AB_B P_AB O2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MP_C QB O3 P_C VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MP_C_A P_C O1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MP_C_B P_C O2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MN_Q Q QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP_Q Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS
