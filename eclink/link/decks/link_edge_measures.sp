meas tran delay_$edge$tag trig v(in$tag) val=$input_level $input_edge=1 td=${from}n targ v($receiver_node) val=$level $edge=1 td=${from}n
meas tran slew_$edge$tag trig v($receiver_node) val=$slew_from $edge=1 td=${from}n targ v($receiver_node) val=$slew_to $edge=1 td=${from}n
meas tran $before$tag find v($receiver_node) at=${from}n
meas tran $after$tag find v($receiver_node) at=${settle}n
