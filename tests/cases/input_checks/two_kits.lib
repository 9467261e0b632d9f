/* Library holding inv_1 of both kits, so that the short name inv_1 is ambiguous */
library ("two_kits") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75 ;
    }
    cell ("sg13g2_inv_1") {
        area : 5.44 ;
    }
    cell ("sg13g2_buf_1") {
        area : 7.26 ;
    }
}
