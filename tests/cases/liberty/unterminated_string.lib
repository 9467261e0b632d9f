library ("garbled") {
    cell ("inv") {
        pin ("Y") {
            direction : "output";
            function : "(!A);
        }
    }
}
