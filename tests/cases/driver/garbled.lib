/* A library whose timing group loses a colon, written for the driver fit test */
library ("garbled") {
    time_unit : "1ns" ;
    capacitive_load_unit(1.0000000000, "pf") ;
    cell ("buf_8") {
        pin ("A") {
            direction : "input" ;
        }
        pin ("X") {
            direction : "output" ;
            function : "(A)" ;
            timing () {
                related_pin "A" ;
                timing_type : "combinational" ;
                cell_rise ("scalar") {
                    values("0.1") ;
                }
            }
        }
    }
}
