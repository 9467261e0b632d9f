meas tran r${row}_v_$copy find v(out$copy) at=$before
let r${row}_l_$copy = r${row}_v_$copy + $offset
let r${row}_a_$copy = r${row}_v_$copy + $lower_share * ($final - r${row}_v_$copy)
let r${row}_b_$copy = r${row}_v_$copy + $upper_share * ($final - r${row}_v_$copy)
meas tran r${row}_d_$copy trig v(in) val=$input_level $input_edge=1 targ v(out$copy) val=$$&r${row}_l_$copy $output_edge=1
meas tran r${row}_t_$copy trig v(out$copy) val=$$&r${row}_a_$copy $output_edge=1 targ v(out$copy) val=$$&r${row}_b_$copy $output_edge=1
let r${row}_s_$copy = v(out$copy)[length(time) - 1]
print r${row}_s_$copy
