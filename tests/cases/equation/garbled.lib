/* A library whose receiver cell never closes, written for the equation test */
library ("garbled") {
    time_unit : "1ns" ;
    capacitive_load_unit(1.0000000000, "pf") ;
    cell ("nand3_2") {
        pin ("A") {
            direction : "input" ;
            rise_capacitance : 0.004713 ;
            fall_capacitance : 0.004715 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!((A))" ;
        }
}
