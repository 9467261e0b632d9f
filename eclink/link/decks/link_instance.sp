* Link$tag$label: $tx, lump $lump F, $rx into $receiver $receiver_pin, slew $slew ns
* Its input rises at ${first} ns and falls at ${second} ns, and its receiver pin is node $receiver_node.
bin$tag in$tag 0 v=pwl(time, $source_points)
$driver_instance
$network
$receiver_instance
