* RC ladder, run long enough to outlast a short waiting interval
v1 n0 0 pulse(0 1 0 10p 10p 1n 2n)
r1 n0 n1 100
c1 n1 0 10f
r2 n1 n2 100
c2 n2 0 10f
r3 n2 n3 100
c3 n3 0 10f
r4 n3 n4 100
c4 n4 0 10f
r5 n4 n5 100
c5 n5 0 10f
r6 n5 n6 100
c6 n6 0 10f
r7 n6 n7 100
c7 n7 0 10f
r8 n7 n8 100
c8 n8 0 10f
.control
tran 1p 300n 0 1p
meas tran settled find v(n8) at=298.5n
.endc
.end
