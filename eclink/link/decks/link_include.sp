.include "$netlist"
