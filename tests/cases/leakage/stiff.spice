* A cell whose operating point does not converge: 1 A driven into a reverse-biased diode, which can take
* no more than its saturation current, so that only gmin is left to carry it
.model stiff_diode d is=1e-14
.subckt stiff A VGND VNB VPB VPWR Y
i1 VGND n1 1
d1 VGND n1 stiff_diode
ry Y VGND 1e6
ra A VGND 1e6
rp VPWR VGND 1e9
.ends stiff
