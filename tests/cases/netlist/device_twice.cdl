* Device name used twice in one subcircuit, the second on continuation lines
.SUBCKT inverter A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

MN0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ W=0.64
+ L=0.15
.ENDS
