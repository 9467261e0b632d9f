* eclink link deck: $driver $arc, state $state, $links
* Each wire is $segments pi segments and every receiver cell output is unloaded. Each input edge runs in a
* transient of its own from the DC operating point, the first to ${first_stop} ns and the second, after
* node sel has picked the other edge of every input, to ${second_stop} ns. Each input is a behavioural
* source, which sets no breakpoints, so that every link steps on the same time grid here as in a deck
* of its own.
.lib "$models" $process
$includes
.temp $temp
.option reltol=1e-4

vsupply vdd 0 $vdd
vsel sel 0 0
$instances
.control
set num_threads=1
tran $step ${first_stop}n 0 $max_step
$first_measures
alter vsel 1
tran $step ${second_stop}n 0 $max_step
$second_measures
rusage trantime
.endc
.end
