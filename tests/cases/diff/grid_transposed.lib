/* The grid_first table with its axes swapped in the template. */
library ("diff_grid") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("grid_3x2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2");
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
                cell_rise ("grid_3x2") {
                    index_1("0.01, 0.05, 0.1");
                    index_2("0.1, 0.5");
                    values("1.0, 2.0", \
                        "2.0, 4.0", \
                        "3.0, 8.0");
                }
            }
        }
    }
}
