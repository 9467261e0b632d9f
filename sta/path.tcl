# OpenSTA path

source [file join [file dirname [info script]] path_setup.tcl]

# Report a to y for each input edge
foreach edge {rise fall} {
  puts "eclink path $edge"
  report_checks -${edge}_from [get_ports a] -to [get_ports y] -unconstrained -path_delay max \
    -format full -fields {slew cap input_pins} -digits 4
}
