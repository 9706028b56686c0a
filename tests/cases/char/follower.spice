* X follows A through a matched 100 ps delay line, and A carries 2 fF to VGND
.subckt nachain_follower A VGND VNB VPB VPWR X
cinput A VGND 2f
ebuffer line VGND A VGND 1
tline line VGND far VGND z0=50 td=100p
rterm far VGND 50
eoutput X VGND far VGND 1
.ends
