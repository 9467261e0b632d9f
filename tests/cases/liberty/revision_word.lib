library (revision_word) {
    delay_model : table_lookup ;
    revision : 1.0.0 ;
    date : "2026-12-20" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1, pf) ;
    nom_voltage : 1.20 ;
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.1") ;
        index_2 ("0.001, 0.01") ;
    }
    cell (inv) {
        area : 1.0 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (delay_2x2) {
                    values ("0.010, 0.020", \
                            "0.030, 0.040") ;
                }
                rise_transition (delay_2x2) {
                    values ("0.010, 0.020", \
                            "0.030, 0.040") ;
                }
                cell_fall (delay_2x2) {
                    values ("0.010, 0.020", \
                            "0.030, 0.040") ;
                }
                fall_transition (delay_2x2) {
                    values ("0.010, 0.020", \
                            "0.030, 0.040") ;
                }
            }
        }
    }
}
