/* A table kind whose value unit is not known (cell_rice). */
library ("scale_unknown_table") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1("1, 2") ;
        index_2("1, 2") ;
    }
    cell ("small_buf") {
        pin ("X") {
            direction : "output" ;
            timing () {
                related_pin : "A" ;
                cell_rice ("del_1_2_2") {
                    index_1("0.01, 0.5") ;
                    index_2("0.001, 0.1") ;
                    values("0.1, 0.2", "0.3, 0.4") ;
                }
            }
        }
    }
}
