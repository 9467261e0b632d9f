/* The marks library with a cell_rise row one value short, written for the driver report test */
library ("driver_garbled") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit(1.0000000000, "pf") ;
    input_threshold_pct_fall : 50.0 ;
    input_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    slew_derate_from_library : 1.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    lu_table_template ("marks_template") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1("0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1") ;
        index_2("0.01, 0.02, 0.04") ;
    }
    cell ("short_1") {
        pin ("A") {
            direction : "input" ;
            capacitance : 0.002 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A)" ;
            timing () {
                related_pin : "A" ;
                timing_type : "combinational" ;
                cell_rise ("marks_template") {
                    values("0.0346296331, 0.0415611049", \
                        "0.0346850849, 0.0416165567, 0.0554795003", \
                        "0.00693840328, 0.0138698751, 0.0277328187", \
                        "0.00692454033, 0.0138560121, 0.0277189558", \
                        "1.38490807e-05, 2.0773621e-05, 3.46227017e-05", \
                        "1.38768066e-05, 2.08152098e-05, 3.46920164e-05", \
                        "13.8490807, 20.773621, 34.6227017", \
                        "13.8768066, 20.8152098, 34.6920164", \
                        "0.0103972077, 0.0138629436, 0.0207944154", \
                        "0.0623832463, 0.0554517744, 0.0415888308") ;
                }
                cell_fall ("marks_template") {
                    values("0.0623832463, 0.0554517744, 0.0415888308", \
                        "0.0103972077, 0.0138629436, 0.0207944154", \
                        "13.8768066, 20.8152098, 34.6920164", \
                        "13.8490807, 20.773621, 34.6227017", \
                        "1.38768066e-05, 2.08152098e-05, 3.46920164e-05", \
                        "1.38490807e-05, 2.0773621e-05, 3.46227017e-05", \
                        "0.00692454033, 0.0138560121, 0.0277189558", \
                        "0.00693840328, 0.0138698751, 0.0277328187", \
                        "0.0346850849, 0.0416165567, 0.0554795003", \
                        "0.0346296331, 0.0415611049, 0.0554240486") ;
                }
            }
        }
    }
}
