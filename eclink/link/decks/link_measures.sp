meas tran delay_rise$tag trig v(in$tag) val=$rise_input_level $rise_input_edge=1 td=${rise_from}n targ v($receiver_node) val=$rise_level rise=1 td=${rise_from}n
meas tran delay_fall$tag trig v(in$tag) val=$fall_input_level $fall_input_edge=1 td=${fall_from}n targ v($receiver_node) val=$fall_level fall=1 td=${fall_from}n
meas tran slew_rise$tag trig v($receiver_node) val=$rise_low rise=1 td=${rise_from}n targ v($receiver_node) val=$rise_high rise=1 td=${rise_from}n
meas tran slew_fall$tag trig v($receiver_node) val=$fall_high fall=1 td=${fall_from}n targ v($receiver_node) val=$fall_low fall=1 td=${fall_from}n
meas tran level_start$tag find v($receiver_node) at=${first}n
meas tran level_first$tag find v($receiver_node) at=${second}n
meas tran level_second$tag find v($receiver_node) at=${settle}n
