/* Header with a number that does not parse, written for the header reader test */
library ("garbled") {
    time_unit : "1ns" ;
    input_threshold_pct_rise : 50.0.0 ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8 ;
        process : 1.0 ;
        temperature : 25 ;
    }
}
