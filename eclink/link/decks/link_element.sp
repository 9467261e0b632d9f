$name $nodes $value
