* Cells of the made-up kit
.subckt inv a y vdd vss
xp y a vdd vdd pfet
xn y a vss vss
+ nfet
.ends inv
