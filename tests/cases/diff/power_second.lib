/* The power library of the diff tests with one fall_power and one rise_power value changed. */
library ("diff_power") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("grid_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_2x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_3") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    cell ("power_cell") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            internal_power () {
                rise_power ("power_3") {
                    index_1("0.1, 0.5, 1.5");
                    values("0.0040, 0.0050, 0.0080");
                }
                fall_power ("power_3") {
                    index_1("0.1, 0.5, 1.5");
                    values("0.0030, 0.0050, 0.0060");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_2x3") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05, 0.1");
                    values("0.010, 0.012, 0.015", \
                        "0.011, 0.0125, 0.016");
                }
                fall_power ("power_2x3") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05, 0.1");
                    values("0.009, 0.011, 0.014", \
                        "0.010, 0.012, 0.015");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("grid_2x3") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05, 0.1");
                    values("1.0, 2.0, 3.0", \
                        "2.0, 4.0, 8.0");
                }
            }
        }
    }
}
