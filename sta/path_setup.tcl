# OpenSTA path design

read_liberty $::env(ECLINK_LIBERTY)
read_verilog $::env(ECLINK_VERILOG)
link_design $::env(ECLINK_DESIGN)
read_spef $::env(ECLINK_SPEF)

# Drive a with the library ramp and load y
set_input_transition $::env(ECLINK_SLEW_NS) [get_ports a]
set_load $::env(ECLINK_LOAD_PF) [get_ports y]
