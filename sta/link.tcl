# OpenSTA link delay

source [file join [file dirname [info script]] path_setup.tcl]

# Take the named delay calculator, or keep OpenSTA's default
if {$::env(ECLINK_DCALC) ne "default"} {
  set_delay_calculator $::env(ECLINK_DCALC)
}

# Report a to y through each edge of the receiver pin
foreach edge {rise fall} {
  puts "eclink path $edge"
  report_checks -from [get_ports a] -${edge}_through [get_pins $::env(ECLINK_RECEIVER_PIN)] -to [get_ports y] \
    -unconstrained -path_delay max -format full -fields {slew cap input_pins} -digits 4
}
