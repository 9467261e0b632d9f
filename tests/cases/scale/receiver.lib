/* Small library for the scaling tests of a receiver_capacitance group: its values are capacitances, index_1 slews and index_2 loads. */
library ("scale_receiver") {
    time_unit : "1ns";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    lu_table_template ("del_1_3_4") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1("1, 2, 3") ;
        index_2("1, 2, 3, 4") ;
    }
    cell ("small_inv") {
        area : 3.753600 ;
        pin ("A") {
            capacitance : 0.0017 ;
            direction : "input" ;
            fall_capacitance : 0.0018 ;
            rise_capacitance : 0.0016 ;
            receiver_capacitance () {
                receiver_capacitance1_rise ("del_1_3_4") {
                    index_1("0.01, 1.01, 5") ;
                    index_2("0.0005, 0.01, 0.1, 1.01") ;
                    values("0.001600, 0.001650, 0.001710, 0.001800", \
                        "0.001620, 0.001680, 0.001750, 0.001860", \
                        "0.001700, 0.001770, 0.001850, 0.001990") ;
                }
                receiver_capacitance1_fall ("del_1_3_4") {
                    index_1("0.01, 1.01, 5") ;
                    index_2("0.0005, 0.01, 0.1, 1.01") ;
                    values("0.001700, 0.001760, 0.001830, 0.001940", \
                        "0.001730, 0.001790, 0.001870, 0.001990", \
                        "0.001810, 0.001880, 0.001970, 0.002120") ;
                }
                receiver_capacitance2_rise ("del_1_3_4") {
                    index_1("0.01, 1.01, 5") ;
                    index_2("0.0005, 0.01, 0.1, 1.01") ;
                    values("0.0019, 0.00201, 0.0021, 0.0023", \
                        "0.00195, 0.00205, 0.0022, 0.0024", \
                        "0.002, 0.0021, 0.0023, 0.0026") ;
                }
                receiver_capacitance2_fall ("del_1_3_4") {
                    index_1("0.01, 1.01, 5") ;
                    index_2("0.0005, 0.01, 0.1, 1.01") ;
                    values("0.002010, 0.002100, 0.002230, 0.002410", \
                        "0.002060, 0.002150, 0.002290, 0.002480", \
                        "0.002140, 0.002240, 0.002390, 0.002600") ;
                }
            }
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A)" ;
            max_capacitance : 1.01 ;
            max_transition : 5 ;
        }
    }
}
