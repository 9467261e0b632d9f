# OpenSTA pin limits of a path

source [file join [file dirname [info script]] path_setup.tcl]

# List the slew and capacitance violators
puts "eclink limits begin"
report_check_types -max_slew -max_capacitance -violators -digits 4
puts "eclink limits end"
