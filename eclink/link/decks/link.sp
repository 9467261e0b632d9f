* eclink link deck: $driver $arc, $tx, lump $lump F, $rx into $receiver $receiver_pin, slew $slew ns
* The driver input rises at ${first} ns and falls at ${second} ns, and the run ends at ${stop} ns.
* Each wire is $segments pi segments. The receiver pin is node $receiver_node and its cell output is unloaded.
.lib "$models" $process
$includes
.temp $temp
.option reltol=1e-4

vsupply vdd 0 $vdd
vin in 0 pwl($points)
$driver_instance
$network
$receiver_instance
.control
set num_threads=1
tran $step ${stop}n 0 $max_step
meas tran delay_rise trig v(in) val=$rise_input_level $rise_input_edge=1 td=${rise_from}n targ v($receiver_node) val=$rise_level rise=1 td=${rise_from}n
meas tran delay_fall trig v(in) val=$fall_input_level $fall_input_edge=1 td=${fall_from}n targ v($receiver_node) val=$fall_level fall=1 td=${fall_from}n
meas tran slew_rise trig v($receiver_node) val=$rise_low rise=1 td=${rise_from}n targ v($receiver_node) val=$rise_high rise=1 td=${rise_from}n
meas tran slew_fall trig v($receiver_node) val=$fall_high fall=1 td=${fall_from}n targ v($receiver_node) val=$fall_low fall=1 td=${fall_from}n
meas tran level_start find v($receiver_node) at=${first}n
meas tran level_first find v($receiver_node) at=${second}n
meas tran level_second find v($receiver_node) at=${settle}n
rusage trantime
.endc
.end
