* eclink current-source playback: $cell $arc output $edge, slew $slew ns, load $load pF
* A table source plays back the held-output current against time and output voltage
* into Cout and the load. The node tnode carries the time in seconds as a voltage.
* XSPICE counts the current of %id as flowing into out through the model, so the gain
* of -1 turns the table current, which charges out, into that convention.
vtime tnode 0 pwl(0 0 $stop $stop)
a1 %vd(tnode 0) %vd(out 0) %id(out 0) tab
.model tab table2D (offset=0 gain=-1 order=2 file="$table")
cout out 0 $cout
cload out 0 $cload
.ic v(out)=$start
.control
set num_threads=1
tran $step $stop 0 $step uic
meas tran crossing when v(out)=$level $edge=1
meas tran lowest min v(out)
meas tran highest max v(out)
.endc
.end
