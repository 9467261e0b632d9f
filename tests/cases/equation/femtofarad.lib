/* A library in femtofarads, written for the equation test */
library ("femtofarad") {
    time_unit : "1ns" ;
    capacitive_load_unit(1.0000000000, "ff") ;
    cell ("nand3_2") {
        pin ("A") {
            direction : "input" ;
            rise_capacitance : 4.713 ;
            fall_capacitance : 4.715 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!((A))" ;
        }
    }
}
