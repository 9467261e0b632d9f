alter @vin[pwl] = [ $points ]
$loads
delete all
stop when v(out$slowest) $compare $stop_level
$hold_alter
tran $step $stop 0 $max_step
