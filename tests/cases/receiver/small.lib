/* Small library for the receiver tests: one inverter whose input holds a two-piece receiver model, corners all unequal and each kind offset from the others. */
library ("receiver_small") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("del_1_4_5") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1("1, 2, 3, 4") ;
        index_2("1, 2, 3, 4, 5") ;
    }
    cell ("small_inv") {
        area : 3.753600 ;
        pin ("A") {
            capacitance : 0.002500 ;
            direction : "input" ;
            fall_capacitance : 0.002600 ;
            rise_capacitance : 0.002400 ;
            receiver_capacitance () {
                receiver_capacitance1_rise ("del_1_4_5") {
                    index_1("0.01, 0.05, 0.2, 0.8") ;
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1") ;
                    values("0.002100, 0.002200, 0.002400, 0.002700, 0.003100", \
                        "0.002300, 0.002450, 0.002650, 0.003000, 0.003400", \
                        "0.002500, 0.002700, 0.002950, 0.003300, 0.003800", \
                        "0.002800, 0.003000, 0.003300, 0.003700, 0.004250") ;
                }
                receiver_capacitance1_fall ("del_1_4_5") {
                    index_1("0.01, 0.05, 0.2, 0.8") ;
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1") ;
                    values("0.002300, 0.002400, 0.002600, 0.002900, 0.003300", \
                        "0.002500, 0.002650, 0.002850, 0.003200, 0.003600", \
                        "0.002700, 0.002900, 0.003150, 0.003500, 0.004000", \
                        "0.003000, 0.003200, 0.003500, 0.003900, 0.004450") ;
                }
                receiver_capacitance2_rise ("del_1_4_5") {
                    index_1("0.01, 0.05, 0.2, 0.8") ;
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1") ;
                    values("0.002600, 0.002700, 0.002900, 0.003200, 0.003600", \
                        "0.002800, 0.002950, 0.003150, 0.003500, 0.003900", \
                        "0.003000, 0.003200, 0.003450, 0.003800, 0.004300", \
                        "0.003300, 0.003500, 0.003800, 0.004200, 0.004750") ;
                }
                receiver_capacitance2_fall ("del_1_4_5") {
                    index_1("0.01, 0.05, 0.2, 0.8") ;
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1") ;
                    values("0.003000, 0.003100, 0.003300, 0.003600, 0.004000", \
                        "0.003200, 0.003350, 0.003550, 0.003900, 0.004300", \
                        "0.003400, 0.003600, 0.003850, 0.004200, 0.004700", \
                        "0.003700, 0.003900, 0.004200, 0.004600, 0.005150") ;
                }
            }
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A)" ;
        }
    }
}
