cell ("demo__inv_1") {
    area : 3.75 ;
}
