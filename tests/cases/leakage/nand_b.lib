/* Leakage case: a two-input NAND whose states are written with the terms in another order than the kit writes them. */
library ("leak_b") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("leak_nand") {
        area : 5.004800 ;
        cell_leakage_power : 0.0025 ;
        leakage_power () {
            value : 0.001 ;
            when : "B&!A" ;
        }
        leakage_power () {
            value : 0.002 ;
            when : "!A&!B" ;
        }
        leakage_power () {
            value : 0.004 ;
            when : "A&B" ;
        }
        leakage_power () {
            value : 0.003 ;
            when : "A&!B" ;
        }
        pin ("A") {
            capacitance : 0.0017 ;
            direction : "input" ;
        }
        pin ("B") {
            capacitance : 0.0017 ;
            direction : "input" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!(A&B)" ;
        }
    }
}
