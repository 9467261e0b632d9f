# Link path with the link SPEF, run from the repository root with LINK_SPEF set
read_liberty lib/ecl_tt.lib
read_verilog tests/cases/link/link_path.v
link_design link_path
read_spef $::env(LINK_SPEF)
set_input_transition 0.1 [get_ports a]

# Report the net load, then the path through each edge of the receiver pin
report_net -digits 6 link
report_checks -unconstrained -fields {slew cap input_pins} -digits 4 -rise_through urcv/A
report_checks -unconstrained -fields {slew cap input_pins} -digits 4 -fall_through urcv/A
