meas tran r${row}_q1r_$copy integ i(vsense$copy) from=${rise_start}n to=${rise_middle}n
meas tran r${row}_q2r_$copy integ i(vsense$copy) from=${rise_middle}n to=${rise_end}n
meas tran r${row}_q1f_$copy integ i(vsense$copy) from=${fall_start}n to=${fall_middle}n
meas tran r${row}_q2f_$copy integ i(vsense$copy) from=${fall_middle}n to=${fall_end}n
meas tran r${row}_s1_$copy find v(out$copy) at=${settle_one}n
meas tran r${row}_s2_$copy find v(out$copy) at=${settle_two}n
