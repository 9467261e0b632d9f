* eclink Rdr playback: $cell $arc $edge, slew $slew ns, load $load pF
* A straight library ramp drives Rdr into one capacitor, Cdr ($cdr pF) plus the load, with no cell.
.lib "$models" $process
.temp $temp

vin in 0 pwl($points)
rdr in out $rdr
cout out 0 $capacitance
.control
set num_threads=1
tran $step $stop 0 $step
meas tran delay trig v(in) val=$input_level $edge=1 targ v(out) val=$output_level $edge=1
meas tran settled find v(out) at=$settle
.endc
.end
