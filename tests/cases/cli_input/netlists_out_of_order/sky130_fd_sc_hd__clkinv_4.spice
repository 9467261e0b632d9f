* clkinv_4 netlist whose header lists the ports out of the kit order

.subckt sky130_fd_sc_hd__clkinv_4 Y A VGND VNB
+ VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1659 pd=1.63 as=0.0588 ps=0.7 w=0.42 l=0.15
C0 Y VPB 0.02448f
C1 Y VNB 0.14468f
.ends
