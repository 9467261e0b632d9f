/* Made-up library cut off inside a pin group */
library (garbled) {
    delay_model : table_lookup ;
    cell (inv) {
        area : 1 ;
        pin (A) {
            direction : input ;
        }
        pin (Y) {
            direction : output ;
            function : "(!A)" ;
