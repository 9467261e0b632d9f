/* two_kits.lib with the cells in the other order */
library ("two_kits_swapped") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("sg13g2_buf_1") {
        area : 7.26 ;
    }
    cell ("sg13g2_inv_1") {
        area : 5.44 ;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75 ;
    }
}
