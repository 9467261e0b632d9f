meas tran r${row}_d1_$copy trig v(in) val=$input_level_one $input_edge_one=1 targ v(out$copy) val=$output_level_one $output_edge_one=1
meas tran r${row}_d2_$copy trig v(in) val=$input_level_two $input_edge_two=1 targ v(out$copy) val=$output_level_two $output_edge_two=1
meas tran r${row}_t1_$copy trig v(out$copy) val=$slew_from_one $output_edge_one=1 targ v(out$copy) val=$slew_to_one $output_edge_one=1
meas tran r${row}_t2_$copy trig v(out$copy) val=$slew_from_two $output_edge_two=1 targ v(out$copy) val=$slew_to_two $output_edge_two=1
meas tran r${row}_s1_$copy find v(out$copy) at=$settle_one
meas tran r${row}_s2_$copy find v(out$copy) at=$settle_two
