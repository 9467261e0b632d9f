* eclink receiver capacitance job: $cell pin $pin state $state
* One input source drives one copy of the cell a load through its own sense
* source. Each row is two transients from their operating points, a rising and then
* a falling input ramp.
* The first part is the charge from the rail to the input threshold over that
* swing, the second the charge from the threshold to the far slew threshold.
.lib "$models" $process
.include "$netlist"
.temp $temp
.option reltol=1e-4 gmin=$gmin

vsupply vdd 0 $vdd
vin in 0 pwl(0 0 1 0)
$copies
.control
$osdi
set num_threads=1
$rows
rusage trantime
.endc
.end
