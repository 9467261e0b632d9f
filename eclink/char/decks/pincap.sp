* eclink pin capacitance job: $cell
* Each input pin is driven by its own source into one copy of the cell, outputs unloaded.
* Capacitance is the charge that the source delivers over one edge divided by the swing.
.lib "$models" $process
.include "$netlist"
.temp $temp
.option reltol=1e-4 gmin=$gmin

vsupply vdd 0 $vdd
$copies
.control
$osdi
set num_threads=1
tran 10p ${stop}n 0 5p
$measures
rusage trantime
.endc
.end
