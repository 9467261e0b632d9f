* eclink three-state job: $cell $arc $mode state $state
* One control source drives one copy of the cell a load, with a single edge in each transient.
* Enable: the output floats at the operating point, is pulled to the other rail
* through ${hold_ohms} ohm, and is released before the edge.
* Disable: $pull_ohms ohm pulls the output to the other rail beside the load.
.lib "$models" $process
.include "$netlist"
.temp $temp
.option reltol=1e-4 gmin=$gmin

vsupply vdd 0 $vdd
vin in 0 pwl(0 0 1 0)
$hold_source
$copies
.control
$osdi
set num_threads=1
$rows
rusage trantime
.endc
.end
