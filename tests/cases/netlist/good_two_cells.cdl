* Inverter and buffer that reuse device names, the buffer in lower-case cards
.SUBCKT inverter A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS inverter

.subckt buffer A Y VPWR VGND VPB VNB
MN0 mid A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
X1 mid Y VPWR VGND VPB VNB inverter
.ends
