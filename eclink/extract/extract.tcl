# Magic extraction of one cell

drc off

# Stop when the kit magicrc did not load
if {[tech name] != "$tech"} {
    puts stderr "eclink: technology is [tech name], not $tech, so the magicrc did not load"
    exit 2
}

# Stop when the layout is missing
if {![file exists "$layout_dir/$cell.mag"]} {
    puts stderr "eclink: $layout_dir/$cell.mag does not exist"
    exit 2
}

# Load the cell from the kit folder
# Load by full path, because the magicrc also puts every kit library on the
# search path and a copy there would otherwise win.
addpath "$layout_dir"
load "$layout_dir/$cell" -silent
select top cell

# Extract into the run folder
extract path "$run_dir"
extract all

# Write the netlist with every capacitor
ext2spice lvs
ext2spice cthresh 0
ext2spice -o "$out"
quit -noprompt
