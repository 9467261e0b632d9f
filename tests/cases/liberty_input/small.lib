/* Small three-state buffer for the bad-input tests: no resistance values, and a three_state_disable cell_fall that crosses zero. */
library ("input_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("del_1_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    power_lut_template ("energy_1_3") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    cell ("small_ebuf") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
            internal_power () {
                rise_power ("energy_1_3") {
                    index_1("0.01, 0.1, 1.5");
                    values("0.0040, 0.0050, 0.0080");
                }
            }
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_4") {
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.003, 0.01, 0.05, 0.13");
                    values("0.1087, 0.1152, 0.1314, 0.1710", \
                        "0.1134, 0.1199, 0.1361, 0.1757", \
                        "0.1886, 0.1948, 0.2104, 0.2493");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_fall ("del_1_3_4") {
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.003, 0.01, 0.05, 0.13");
                    values("0.0435, 0.0448, 0.0477, 0.0544", \
                        "0.0480, 0.0492, 0.0521, 0.0589", \
                        "-0.1994, -0.0410, -0.000385, 0.0377");
                }
            }
        }
    }
}
