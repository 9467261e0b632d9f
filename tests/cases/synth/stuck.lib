/* Made-up cell whose output never moves */
library (stuck) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    cell (stuck) {
        area : 2 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (Y) {
            direction : output ;
            function : "(A&!A)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
        }
    }
}
