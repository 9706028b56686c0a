* Width that is not a number
.SUBCKT inverter A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8
+ W=abc L=0.15
.ENDS
