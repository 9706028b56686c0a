* Inverter with one N and one P device
*.PININFO A:I Y:O VPWR:P VGND:P VPB:P VNB:P
.SUBCKT inverter A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ W=0.64u L=150n m=2
.ENDS inverter
