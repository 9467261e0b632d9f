/* Header cut off inside a group, written for the header reader test */
library ("truncated") {
    time_unit : "1ns" ;
    input_threshold_pct_rise : 50.0 ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8 ;
