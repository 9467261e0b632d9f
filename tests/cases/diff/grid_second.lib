/* The grid_first table on a 5x5 grid that reaches just past its range. */
library ("diff_grid") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("grid_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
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
                cell_rise ("grid_5x5") {
                    index_1("0.0999, 0.1, 0.3, 0.5, 0.5001");
                    index_2("0.0099, 0.01, 0.03, 0.1, 0.1001");
                    values("9.0, 9.0, 9.0, 9.0, 9.0", \
                        "9.0, 1.0, 1.5, 3.0, 9.0", \
                        "9.0, 1.5, 2.0, 5.5, 9.0", \
                        "9.0, 2.0, 3.0, 8.0, 9.0", \
                        "9.0, 9.0, 9.0, 9.0, 9.0");
                }
            }
        }
    }
}
