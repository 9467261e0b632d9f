/* A library whose receiver pin group loses its closing brace and a colon, written for the link deck test */
library ("garbled") {
    time_unit : "1ns" ;
    capacitive_load_unit(1.0000000000, "pf") ;
    default_operating_conditions : "tt_025C_1v80" ;
    cell ("sky130_fd_sc_hd__nand3_2") {
        pin ("A") {
            direction "input" ;
            capacitance : 0.004714 ;
        pin ("Y") {
            direction : "output" ;
            function : "(!A) | (!B) | (!C)" ;
        }
    }
