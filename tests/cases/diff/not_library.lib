/* A lone cell group where a library group is expected. */
cell ("grid_cell") {
    area : 1.0;
}
