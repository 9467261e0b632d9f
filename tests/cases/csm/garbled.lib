library ("garbled") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__buf_8") {
        pin ("X") {
            direction : "output" ;
            function : "(A)" ;
            timing () {
                related_pin : "A" ;
                cell_rise ("del_1_13_11") {
                    index_1("0.01, 0.02") ;
                    values("0.05, 0.06" \
    }
