* A stand-in for ebufn_2 whose output is tied to ground, written for the failing disable test
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
R1 Z VGND 1
C1 A VGND 1f
C2 TE_B VGND 1f
.ends
