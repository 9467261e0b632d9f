/* Made-up three-input XOR, a linear function */
library (xor3) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    cell (xor3) {
        area : 4 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (B) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (C) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (X) {
            direction : output ;
            function : "(A^B^C)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : non_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : non_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
            timing () {
                related_pin : "C" ;
                timing_sense : non_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
        }
    }
}
