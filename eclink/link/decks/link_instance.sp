* Link$tag$label: $tx, lump $lump F, $rx into $receiver $receiver_pin, slew $slew ns
* Its input rises at ${first} ns in the first transient and falls at ${first} ns in the second, and its
* receiver pin is node $receiver_node.
bin$tag in$tag 0 v=v(sel) < 0.5 ? pwl(time, $rise_points) : pwl(time, $fall_points)
$driver_instance
$network
$receiver_instance
