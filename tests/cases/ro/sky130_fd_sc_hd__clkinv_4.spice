* Stand-in for clkinv_4 that cannot switch: the output is pulled to ground through a resistor
* and the input only loads its node, so a ring of it decays and never oscillates.
.subckt sky130_fd_sc_hd__clkinv_4 A VGND VNB VPB VPWR Y
rout Y VGND 10k
rin A VGND 1meg
cin A VGND 10f
.ends
