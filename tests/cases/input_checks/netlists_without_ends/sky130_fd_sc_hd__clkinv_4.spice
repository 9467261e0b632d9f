* clkinv_4 with the kit's ports whose .subckt is never closed
.subckt sky130_fd_sc_hd__clkinv_4 A VGND VNB VPB VPWR Y
rout Y VGND 10k
rin A VGND 1meg
cin A VGND 10f
