library ("garbled") {
    cell ("inv") {
        pin ("Y") {
            timing () {
                cell_rise ("scalar") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.010, 0.020", \
                        "0.030, 0.12.3");
                }
            }
        }
    }
}
