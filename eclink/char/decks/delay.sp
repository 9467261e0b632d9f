* eclink delay and transition job: $cell $arc state $state
* One input source drives one copy of the cell a load. Each row of the job is two
* transients, one an input edge, each from its operating point: the source takes the
* row's slew and the loads take the row's values.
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
