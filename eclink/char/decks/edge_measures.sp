meas tran r${row}_h_$copy find v(out$copy) at=$before
meas tran r${row}_d_$copy trig v(in) val=$input_level $input_edge=1 targ v(out$copy) val=$output_level $output_edge=1
let r${row}_s_$copy = v(out$copy)[length(time) - 1]
print r${row}_s_$copy
