* A cell with an inner node at 1.051 times its supply, just outside the 5% margin over the rail
.subckt lifted_outside A VGND VNB VPB VPWR Y
e1 x VGND VPWR VGND 1.051
rx x VGND 1e9
ry Y VGND 1e6
ra A VGND 1e6
rp VPWR VGND 1e9
.ends lifted_outside
