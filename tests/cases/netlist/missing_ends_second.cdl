* Second subcircuit never closed, reported at its own .SUBCKT
.SUBCKT inverter A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS inverter
.SUBCKT buffer A Y VPWR VGND VPB VNB
X1 A mid VPWR VGND VPB VNB inverter
X2 mid Y VPWR VGND VPB VNB inverter
