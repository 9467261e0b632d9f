/* Synthetic delay tables with known Rdr, Cdr and fit residuals, written for the driver fit test.
   bend_1 A:Y has a middle load bent so that its fit leaves a chosen residual:
   rise rows 4.98%, 2% and 4.5%, fall rows 2%, 5.02% and 2%.
   split_2 A:Y is 1 kohm then 1.5 kohm on rise and 2 kohm then 3 kohm on fall, B:Y the other way round. */
library ("driver_fit") {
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
    lu_table_template ("fit_template") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1("1, 2, 3") ;
        index_2("1, 2, 3") ;
    }
    cell ("bend_1") {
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
                cell_rise ("fit_template") {
                    index_1("0.05, 0.2, 0.4") ;
                    index_2("0.01, 0.02, 0.04") ;
                    values("0.207944, 0.257012, 0.415888", \
                        "0.207944, 0.269021, 0.415888", \
                        "0.207944, 0.258927, 0.415888") ;
                }
                cell_fall ("fit_template") {
                    index_1("0.05, 0.2, 0.4") ;
                    index_2("0.01, 0.02, 0.04") ;
                    values("0.207944, 0.269021, 0.415888", \
                        "0.207944, 0.256852, 0.415888", \
                        "0.207944, 0.269021, 0.415888") ;
                }
            }
        }
    }
    cell ("split_2") {
        pin ("A") {
            direction : "input" ;
            capacitance : 0.002 ;
        }
        pin ("B") {
            direction : "input" ;
            capacitance : 0.002 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A) | (!B)" ;
            timing () {
                related_pin : "A" ;
                timing_type : "combinational" ;
                cell_rise ("fit_template") {
                    index_1("0.05, 0.2") ;
                    index_2("0.01, 0.02, 0.04") ;
                    values("0.013863, 0.020794, 0.034657", \
                        "0.031192, 0.041589, 0.062383") ;
                }
                cell_fall ("fit_template") {
                    index_1("0.05, 0.2") ;
                    index_2("0.01, 0.02, 0.04") ;
                    values("0.020794, 0.034657, 0.062383", \
                        "0.041589, 0.062383, 0.103972") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_type : "combinational" ;
                cell_rise ("fit_template") {
                    index_1("0.05, 0.2") ;
                    index_2("0.01, 0.02, 0.04") ;
                    values("0.020794, 0.034657, 0.062383", \
                        "0.041589, 0.062383, 0.103972") ;
                }
                cell_fall ("fit_template") {
                    index_1("0.05, 0.2") ;
                    index_2("0.01, 0.02, 0.04") ;
                    values("0.013863, 0.020794, 0.034657", \
                        "0.031192, 0.041589, 0.062383") ;
                }
            }
        }
    }
}
