alter @vin[pwl] = [ $points ]
$loads
delete all
$stop_line
tran $step $stop 0 $max_step
