* A stand-in for buf_8 that is a plain RC filter (1 kohm, 10 fF plus the load), written for the deck test
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
R1 A X 1k
C1 X VGND 10f
.ends
