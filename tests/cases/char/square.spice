* X falls as the square of A rises, 100 ps late, at 1.8 V; resistors of 1, 2 and 1 Gohm
* from VPWR, VPB and A to VGND leak known powers
.subckt nachain_square A VGND VNB VPB VPWR X
ebuffer line VGND A VGND 1
tline line VGND far VGND z0=50 td=100p
rterm far VGND 50
boutput X VGND v = 1.8 - v(far, VGND) * v(far, VGND) / 1.8
rsupply VPWR VGND 1g
rwell VPB VGND 2g
rinput A VGND 1g
.ends
