/* A library cut inside a cell, written for the second-reader test */
library ("garbled") {
    cell ("x") {
        pin ("A") {
            direction : "input" ;
