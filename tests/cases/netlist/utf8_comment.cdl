* Inverter with a UTF-8 comment: W and L in µm
.SUBCKT inverter A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
