meas tran r${row}_d${edge}_$copy trig v(in) val=$input_level $input_edge=1 targ v(out$copy) val=$output_level $output_edge=1
meas tran r${row}_t${edge}_$copy trig v(out$copy) val=$slew_from $output_edge=1 targ v(out$copy) val=$slew_to $output_edge=1
let r${row}_s${edge}_$copy = v(out$copy)[length(time) - 1]
print r${row}_s${edge}_$copy
