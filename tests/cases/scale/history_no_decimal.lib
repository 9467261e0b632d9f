/* Halved once, then edited: the capacitance 5 has no decimal left to remove. */
library ("scale_history_no_decimal") {
    /* eclink scale cap 1/2, 1 more decimal */
    capacitive_load_unit(1.0000000000, "pf");
    cell ("small_buf") {
        pin ("A") {
            capacitance : 5 ;
            direction : "input" ;
        }
    }
}
