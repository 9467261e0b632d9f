* eclink equation (1) playback: $cell $arc $edge, slew $slew ns, link $link
* A straight library ramp drives Rdr into Cdr on the driver node, then the link's pi segments,
* the lump and the receiver pin capacitance, with no cell.
.temp $temp

vin in 0 pwl($points)
rdr in drv $rdr
cdr drv 0 $cdr
$network
crx $receiver_node 0 $crx
.control
set num_threads=1
tran $step $stop 0 $step
meas tran delay trig v(in) val=$input_level $edge=1 targ v($receiver_node) val=$output_level $edge=1
meas tran settled find v($receiver_node) at=$settle
.endc
.end
