# OpenSTA chain path

read_liberty $::env(ECLINK_LIBERTY)
read_verilog $::env(ECLINK_VERILOG)
link_design $::env(ECLINK_DESIGN)
if {$::env(ECLINK_SPEF) ne ""} {
  read_spef $::env(ECLINK_SPEF)
}

# Input ramp, load on y and the tied pins
read_sdc $::env(ECLINK_SDC)

# Report a to y for each input edge
foreach edge {rise fall} {
  puts "eclink path $edge"
  report_checks -${edge}_from [get_ports a] -to [get_ports y] -unconstrained -path_delay max \
    -format full -fields {slew cap input_pins} -digits 4
}
