meas tran r${row}_t_$copy trig v(out$copy) val=$slew_from $output_edge=1 targ v(out$copy) val=$slew_to $output_edge=1
