* Continuation line before any card
+ W=0.42 L=0.15
.SUBCKT inverter A Y VPWR VGND VPB VNB
.ENDS
