/* Made-up cell whose function names a missing pin */
library (bad_pin) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    cell (nand2) {
        area : 2 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (B) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (Y) {
            direction : output ;
            function : "(!A) | (!C)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : negative_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
        }
    }
}
