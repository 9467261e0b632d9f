# Magic extraction of one cell

drc off

# Stop when the kit magicrc did not load
if {[tech name] != "$tech"} {
    puts stderr "eclink: technology is [tech name], not $tech, so the magicrc did not load"
    exit 2
}

# Stop when the layout is missing
if {![file exists "$layout"]} {
    puts stderr "eclink: $layout does not exist"
    exit 2
}

# Load the cell from the kit
# A Magic layout is loaded by full path, because the magicrc also puts every
# kit library on the search path and a copy there would otherwise win. A GDS
# is read whole and the cell taken from it.
if {"$layout_kind" == "gds"} {
    gds readonly true
    gds read "$layout"
    if {[lsearch [cellname list allcells] $cell] < 0} {
        puts stderr "eclink: $layout holds no cell $cell"
        exit 2
    }
    load $cell -silent
} else {
    addpath [file dirname "$layout"]
    load [file rootname "$layout"] -silent
}
select top cell

# Extract into the run folder
extract path "$run_dir"
extract all

# Write the netlist with every capacitor
ext2spice lvs
ext2spice cthresh 0
ext2spice -o "$out"
quit -noprompt
