/* Small library with a comment above every cell */
library ("commented") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    /* Inverter, drive 1 */
    cell ("demo__inv_1") {
        area : 3.75 ;
    }
    /* Inverter, drive 2 */
    /* Same footprint as drive 1 */
    cell ("demo__inv_2") {
        area : 5.0 ;
    }
    /* End of cells */
}
