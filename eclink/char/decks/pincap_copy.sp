vin$index in$index 0 pwl($points)
x$index $ports $cell
