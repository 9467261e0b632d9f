* A cell with two voltage sources in parallel on its output, which has no operating point
.subckt shorted A VGND VNB VPB VPWR Y
v1 Y VGND dc 0.5
v2 Y VGND dc 1.0
.ends shorted
