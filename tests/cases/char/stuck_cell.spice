* A stand-in for clkinv_4 whose output never leaves ground, written for the failing-measure test
.subckt sky130_fd_sc_hd__clkinv_4 A VGND VNB VPB VPWR Y
R1 Y VGND 1k
C1 A VGND 1f
.ends
