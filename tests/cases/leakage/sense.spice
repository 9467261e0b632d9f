* A cell whose supply current is set by its inputs: 1 nS from VPWR to VGND for each input high
.subckt sense A B VGND VNB VPB VPWR Y
ga VPWR VGND A VGND 1e-9
gb VPWR VGND B VGND 1e-9
rb VPWR VGND 1e9
ry Y VGND 1e6
.ends sense
