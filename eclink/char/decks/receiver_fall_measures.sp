meas tran r${row}_q1f_$copy integ i(vsense$copy) from=${start}n to=${middle}n
meas tran r${row}_q2f_$copy integ i(vsense$copy) from=${middle}n to=${end}n
let r${row}_s2_$copy = v(out$copy)[length(time) - 1]
print r${row}_s2_$copy
