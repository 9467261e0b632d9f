/* A library whose cell group is cut short by a stray brace. */
library ("diff_garbled") {
    time_unit : "1ns";
    cell ("grid_cell") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }}
        pin ("Y") {
            direction : "output";
    }
