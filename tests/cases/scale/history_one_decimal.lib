/* Halved once, so every capacitance must carry at least one decimal. */
library ("scale_history_one_decimal") {
    /* eclink scale cap 1/2, 1 more decimal */
    capacitive_load_unit(1.0000000000, "pf");
    cell ("small_buf") {
        pin ("A") {
            capacitance : 0.5 ;
            direction : "input" ;
        }
    }
}
