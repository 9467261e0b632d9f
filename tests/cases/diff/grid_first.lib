/* Small library on a 2x3 grid for the diff tests. */
library ("diff_grid") {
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
    cell ("grid_cell") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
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
