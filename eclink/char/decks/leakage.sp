* eclink leakage job: $cell
* One DC operating point an input state, the inputs moved by alter between states.
* Leakage is the current that the supply delivers times its voltage; the outputs are open.
* gmin is far below the cell's smallest leakage current, so that its shunts do not add to it.
.lib "$models" $process
.include "$netlist"
.temp $temp
.option gmin=$gmin abstol=$abstol

vsupply vdd 0 $vdd
$sources
xcell $ports $cell
.control
$osdi
set num_threads=1
$states
.endc
.end
