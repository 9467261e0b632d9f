/* Made-up four-input multiplexer, six inputs in all */
library (wide6) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    cell (mux4) {
        area : 20 ;
        pin (A0) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (A1) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (A2) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (A3) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (S0) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (S1) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (X) {
            direction : output ;
            function : "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)" ;
            timing () {
                related_pin : "A0" ;
                timing_sense : non_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
            timing () {
                related_pin : "A1" ;
                timing_sense : non_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
            timing () {
                related_pin : "A2" ;
                timing_sense : non_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
            timing () {
                related_pin : "A3" ;
                timing_sense : non_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
            timing () {
                related_pin : "S0" ;
                timing_sense : non_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
            timing () {
                related_pin : "S1" ;
                timing_sense : non_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
        }
    }
}
