* eclink disable check: $cell $related to $pin, $related edge $input_edge, slew $slew ns, load index $load pF
* A single copy with a 1 ps step, independent of the characterisation decks. The capacitor beside $pin is the
* load index less the written capacitance of $pin, which STA adds to the net.
.lib "$models" $process
.include "$netlist"
.temp $temp
.option gmin=$gmin

vsupply vdd 0 $vdd
vin in 0 pwl(0 $start ${edge}n $start ${edge_end}n $end)
x1 $ports $cell
cload out 0 ${capacitor}p
rpull out $pull_node $pull_ohms
.control
$osdi
set num_threads=1
tran 1p ${stop}n 0 1p
meas tran before find v(out) at=${edge}n
let level = before + $offset
meas tran delay trig v(in) val=$input_level $input_edge=1 targ v(out) val=$$&level $output_edge=1
.endc
.end
