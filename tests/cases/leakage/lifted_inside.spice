* A cell with an inner node at 1.049 times its supply, just inside the 5% margin over the rail
.subckt lifted_inside A VGND VNB VPB VPWR Y
e1 x VGND VPWR VGND 1.049
rx x VGND 1e9
ry Y VGND 1e6
ra A VGND 1e6
rp VPWR VGND 1e9
.ends lifted_inside
