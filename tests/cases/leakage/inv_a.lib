/* Leakage case: one inverter with two states, its mean, and a delay table that the leakage factor must leave alone. */
library ("leak_a") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("leak_inv") {
        area : 3.753600 ;
        cell_leakage_power : 0.00822957 ;
        leakage_power () {
            value : 0.0162406 ;
            when : "A" ;
        }
        leakage_power () {
            value : 0.000218558 ;
            when : "!A" ;
        }
        pin ("A") {
            capacitance : 0.0017 ;
            direction : "input" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("scalar") {
                    values("0.0162406") ;
                }
            }
        }
    }
}
