/* Small library whose cell names begin with the prefix separator */
library ("empty_prefix") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("__inv_1") {
        area : 3.75 ;
    }
    cell ("__inv_2") {
        area : 5.0 ;
    }
}
