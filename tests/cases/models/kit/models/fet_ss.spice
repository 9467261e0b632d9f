* Transistors of the slow section
.subckt nfet d g s b
m1 d g s b nmos_slow
.model nmos_slow nmos level=1 vto=0.5
.ends nfet
.subckt hv_nfet d g s b
m1 d g s b hv_slow
.model hv_slow nmos level=1
.ends hv_nfet
