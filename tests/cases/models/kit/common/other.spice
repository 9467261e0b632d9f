* Shared devices
.subckt pfet d g s b
m1 d g s b pmos_model
.model pmos_model pmos level=1
.ends pfet
.subckt esd_diode a c
d1 a c esd_model
.model esd_model d
.ends esd_diode
