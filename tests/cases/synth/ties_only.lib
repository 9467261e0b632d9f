/* Made-up library of tie cells only */
library (ties_only) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    cell (tiehi) {
        area : 1 ;
        pin (HI) {
            direction : output ;
            function : "1" ;
        }
    }
    cell (tielo) {
        area : 1 ;
        pin (LO) {
            direction : output ;
            function : "0" ;
        }
    }
}
