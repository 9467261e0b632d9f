/* prologue comment
   over two lines */
library (features) {
    /* header */
    delay_model : table_lookup
    comment : "a, b; c : d" ;
    bus_naming_style : "%s[%d]" ;
	time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    voltage_map("VPWR", 1.8);
    define(my_attr, cell, string);
    nom_voltage :  1.80 ; /* trailing comment */
    default_max_transition : .5
    lu_table_template ( "del_2_3" ) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell ("inv") {
        area : 1.25 ;
        my_attr : "with spaces, and commas";
        pin (A) {
            direction : input ;
            capacitance : +1.5e-3;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_3") {
                    values ( "0.1, 0.2, 0.3" , \
                             "0.4, 0.5, 0.7" ) ;
                }
                cell_fall ("del_2_3") {
                    index_1("0.01, 0.02");
                    values("0.1, 0.2, 0.3", /* row 2: */ \
                        "0.4, 0.5, 0.6");
                }
                rise_transition (scalar) { values ("0.05"); }
            }
        }
    }
}
/* epilogue */
