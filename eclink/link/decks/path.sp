* eclink path deck: a through $driver $arc, $tx, lump $lump F, $rx into $receiver $receiver_pin to y, load $load F, slew $slew ns
* Input a rises at ${first} ns and falls at ${second} ns, and the run ends at ${stop} ns.
* Each wire is $segments pi segments. The receiver pin is node $receiver_node and y carries $load F.
.lib "$models" $process
$includes
.temp $temp
.option reltol=1e-4

vsupply vdd 0 $vdd
vin in 0 pwl($points)
$driver_instance
$network
$receiver_instance
cload y 0 $load
.control
set num_threads=1
tran $step ${stop}n 0 $max_step
meas tran delay_rise trig v(in) val=$rise_input_level rise=1 td=${rise_from}n targ v(y) val=$rise_output_level $rise_output_edge=1 td=${rise_from}n
meas tran delay_fall trig v(in) val=$fall_input_level fall=1 td=${fall_from}n targ v(y) val=$fall_output_level $fall_output_edge=1 td=${fall_from}n
meas tran slew_rise trig v(y) val=$rise_slew_start $rise_output_edge=1 td=${rise_from}n targ v(y) val=$rise_slew_end $rise_output_edge=1 td=${rise_from}n
meas tran slew_fall trig v(y) val=$fall_slew_start $fall_output_edge=1 td=${fall_from}n targ v(y) val=$fall_slew_end $fall_output_edge=1 td=${fall_from}n
meas tran level_start find v($receiver_node) at=${first}n
meas tran level_first find v($receiver_node) at=${second}n
meas tran level_second find v($receiver_node) at=${settle}n
meas tran output_start find v(y) at=${first}n
meas tran output_first find v(y) at=${second}n
meas tran output_second find v(y) at=${settle}n
rusage trantime
.endc
.end
