* eclink three-state check: $cell $related to $pin, $mode, $related edge $input_edge, slew $slew ns, load index $load pF
* A single copy with a 1 ps step, independent of the characterisation decks. The capacitor beside $pin is the
* load index less the written capacitance of $pin, which STA adds to the net. $hold_text
.lib "$models" $process
.include "$netlist"
.temp $temp
.option gmin=$gmin

vsupply vdd 0 $vdd
vin in 0 pwl(0 $start ${edge}n $start ${edge_end}n $end)
x1 $ports $cell
cload out 0 ${capacitor}p
$hold_lines
.control
$osdi
set num_threads=1
tran 1p ${stop}n 0 1p
meas tran held find v(out) at=${edge}n
meas tran delay trig v(in) val=$input_level $input_edge=1 targ v(out) val=$output_level $output_edge=1
meas tran transition trig v(out) val=$slew_from $output_edge=1 targ v(out) val=$slew_to $output_edge=1
.endc
.end
