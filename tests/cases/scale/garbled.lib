/* Cut short inside a template, so the reader must refuse it. */
library ("scale_small") {
    time_unit : "1ns";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1("1, 2, 3") ;
        index_2("1, 2, 3") ;
    }
    power_lut_template ("energy_1_3_3") {
        variable_1 : "input_transition_time" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1("1, 2, 3") ;
        index_2("1, 2, 3"