* .SUBCKT with a parameter after its ports
.SUBCKT inverter A Y VPWR VGND VPB VNB wn=0.42
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=wn L=0.15
.ENDS
