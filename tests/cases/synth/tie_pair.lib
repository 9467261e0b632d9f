/* Made-up cells with two tie-high cells of different area */
library (tie_pair) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    cell (inv) {
        area : 1 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (Y) {
            direction : output ;
            function : "(!A)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
        }
    }
    cell (nand3) {
        area : 3 ;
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
        pin (Y) {
            direction : output ;
            function : "(!A) | (!B) | (!C)" ;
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
            timing () {
                related_pin : "C" ;
                timing_sense : negative_unate ;
                cell_rise (scalar) { values ("0.05") ; }
                cell_fall (scalar) { values ("0.04") ; }
                rise_transition (scalar) { values ("0.03") ; }
                fall_transition (scalar) { values ("0.03") ; }
            }
        }
    }
    cell (tiehi_large) {
        area : 4 ;
        pin (HI) {
            direction : output ;
            function : "1" ;
        }
    }
    cell (tiehi) {
        area : 2 ;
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
