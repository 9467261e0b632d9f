library ("garbled") {
    cell ("inv") {
        area : 1.25;
        /* the pins follow
        pin ("Y") {
            direction : "output";
        }
    }
}
