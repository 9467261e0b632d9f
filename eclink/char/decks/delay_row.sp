alter @vin[pwl] = [ $points ]
$loads
tran $step $stop 0 $max_step
