library ("garbled") {
    delay_model : "table_lookup";
    cell ("inv") {
        area : 1.25;
    }
    }
}
