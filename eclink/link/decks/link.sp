* eclink link deck: $driver $arc, state $state, $links
* Each wire is $segments pi segments, every receiver cell output is unloaded, and the run ends at ${stop} ns.
* Each input is a behavioural source, which sets no breakpoints, so that every link steps on the same
* time grid here as in a deck of its own.
.lib "$models" $process
$includes
.temp $temp
.option reltol=1e-4

vsupply vdd 0 $vdd
$instances
.control
set num_threads=1
tran $step ${stop}n 0 $max_step
$measures
rusage trantime
.endc
.end
