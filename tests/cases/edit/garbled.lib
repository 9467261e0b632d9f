/* Two-cell library whose second cell has a broken attribute */
library ("garbled") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("demo__inv_1") {
        area : 3.75 ;
    }
    cell ("demo__inv_2") {
        area : 3.75 ;
        cell_footprint "demo__inv" ;
    }
}
