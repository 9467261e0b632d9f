alter @vin[pwl] = [ $points ]
$loads
$hold_alter
tran $step $stop 0 $max_step
