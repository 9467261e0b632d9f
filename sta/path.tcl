# OpenSTA path

read_liberty $::env(ECLINK_LIBERTY)
read_verilog $::env(ECLINK_VERILOG)
link_design $::env(ECLINK_DESIGN)
read_spef $::env(ECLINK_SPEF)

# Drive a with the library ramp and load y
set_input_transition $::env(ECLINK_SLEW_NS) [get_ports a]
set_load $::env(ECLINK_LOAD_PF) [get_ports y]

# Report a to y for each input edge
foreach edge {rise fall} {
  puts "eclink path $edge"
  report_checks -${edge}_from [get_ports a] -to [get_ports y] -unconstrained -path_delay max \
    -format full -fields {slew cap input_pins} -digits 4
}
