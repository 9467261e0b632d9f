/* A receiver pin with only its fall capacitance, written for the equation test */
library ("no_rise_capacitance") {
    time_unit : "1ns" ;
    capacitive_load_unit(1.0000000000, "pf") ;
    cell ("nand3_2") {
        pin ("A") {
            direction : "input" ;
            capacitance : 0.004714 ;
            fall_capacitance : 0.004715 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!((A))" ;
        }
    }
}
