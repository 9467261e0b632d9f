* Transistors of the typical section
.param sw_vth=0.4
.subckt nfet d g s b
xcore d g s b nfet_core
.ends nfet
.subckt nfet_core d g s b
m1 d g s b nmos_model w=1
+ l=0.15
.model nmos_model nmos level=1 vto=sw_vth
.ends nfet_core
.subckt hv_nfet d g s b
m1 d g s b hv_model
.model hv_model nmos level=1
.ends hv_nfet
.model resistor_model r rsh=1
