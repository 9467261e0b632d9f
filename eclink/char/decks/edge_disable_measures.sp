meas tran r${row}_v_$copy find v(out$copy) at=$before
let r${row}_l_$copy = r${row}_v_$copy + $offset
meas tran r${row}_d_$copy trig v(in) val=$input_level $input_edge=1 targ v(out$copy) val=$$&r${row}_l_$copy $output_edge=1
let r${row}_s_$copy = v(out$copy)[length(time) - 1]
print r${row}_s_$copy
