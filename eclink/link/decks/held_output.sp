* eclink held-output run: $cell $arc, slew $slew ns, state $state
* Every copy of the cell takes the same input ramp while a source holds its output
* at one of $count levels from 0 to $vdd V. The currents of the hold sources are
* written after each transient, one file an output edge.
.lib "$models" $process
.include "$netlist"
.temp $temp
.option reltol=1e-4

vsupply vdd 0 $vdd
vin in 0 pwl(0 0 1 0)
$copies
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vin[pwl] = [ $rise_points ]
tran $step $rise_stop 0 $step
wrdata held_rise.txt $vectors
alter @vin[pwl] = [ $fall_points ]
tran $step $fall_stop 0 $step
wrdata held_fall.txt $vectors
rusage trantime
.endc
.end
