/* Small library for the scaling tests: 1.01 and 0.01 appear as capacitances, as transition indices and as table values. */
library ("scale_small") {
    time_unit : "1ns";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1("1, 2, 3") ;
        index_2("1, 2, 3") ;
    }
    power_lut_template ("energy_1_3_3") {
        variable_1 : "input_transition_time" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1("1, 2, 3") ;
        index_2("1, 2, 3") ;
    }
    cell ("small_inv") {
        area : 3.753600 ;
        pin ("A") {
            capacitance : 0.0017 ;
            direction : "input" ;
            fall_capacitance : 0.01 ;
            rise_capacitance : 1.01 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A)" ;
            max_capacitance : 1.01 ;
            max_transition : 0.01 ;
            pulling_resistance : 0.25 ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 1.01, 5") ;
                    index_2("0.0017, 0.01, 1.01") ;
                    values("1.01, 0.01, 0.137660", \
                        "0.055615, 1.0605, 2", \
                        "0.000001, 3.333333, 10.5") ;
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 1.01, 5") ;
                    index_2("0.0017, 0.01, 1.01") ;
                    values("0.01, 1.01, 0.2", \
                        "0.02, 1.02, 0.3", \
                        "0.03, 1.03, 0.4") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_1_3_3") {
                    index_1("0.01, 1.01, 5") ;
                    index_2("0.0017, 0.01, 1.01") ;
                    values("0.001, 0.002, 0.003", \
                        "0.004, 0.005, 0.006", \
                        "0.007, 0.008, 0.009") ;
                }
            }
        }
    }
}
