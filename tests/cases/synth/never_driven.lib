/* Made-up three-state buffer that is never enabled */
library (never_driven) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    cell (ebuf) {
        area : 3 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (TE_B) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (Z) {
            direction : output ;
            function : "(A)" ;
            three_state : "(TE_B | !TE_B)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : positive_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
        }
    }
}
