/* A scale history comment whose count of decimals is not a number. */
library ("scale_garbled_history") {
    /* eclink scale cap 21/20, two more decimals */
    capacitive_load_unit(1.0000000000, "pf");
    cell ("small_buf") {
        pin ("A") {
            capacitance : 0.001785 ;
            direction : "input" ;
        }
    }
}
