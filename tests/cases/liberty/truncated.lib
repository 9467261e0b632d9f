library ("garbled") {
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("inv") {
        pin ("Y") {
            timing () {
                cell_rise ("del_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.010, 0.020", \
                        "0.030, 0.040", \
