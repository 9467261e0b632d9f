# OpenSTA read of one Liberty file

read_liberty $::env(ECLINK_LIBERTY)
puts "eclink read [llength [get_lib_cells */*]] cells"
