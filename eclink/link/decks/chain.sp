* eclink chain deck: $name, port a > $stages > port y, load $load F
* Input a rises at ${first} ns and falls at ${second} ns, and the run ends at ${stop} ns.
* Tied pins sit on the rails, and a link is its pi segments between the two stages that it joins.
.lib "$models" $process
$includes
.temp $temp
.option reltol=1e-4

vsupply vdd 0 $vdd
vin a 0 pwl($points)
$instances
$network
cload y 0 $load
.control
set num_threads=1
tran $step ${stop}n 0 $max_step
meas tran delay_rise trig v(a) val=$rise_input_level rise=1 td=${rise_from}n targ v(y) val=$rise_output_level $rise_output_edge=1 td=${rise_from}n
meas tran delay_fall trig v(a) val=$fall_input_level fall=1 td=${fall_from}n targ v(y) val=$fall_output_level $fall_output_edge=1 td=${fall_from}n
meas tran output_start find v(y) at=${first}n
meas tran output_first find v(y) at=${second}n
meas tran output_second find v(y) at=${settle}n
rusage trantime
.endc
.end
