/* Header without output thresholds, written for the header reader test */
library ("no_thresholds") {
    time_unit : "1ns" ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8 ;
        process : 1.0 ;
        temperature : 25 ;
    }
}
