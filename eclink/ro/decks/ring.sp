* eclink ring deck: $stages stages of $cell $arc, each driving $link into the next input
* Stage k takes node n<k> and drives the link to the next stage. The .ic sets the inputs
* to alternate levels with n0 equal to n$last, and the run ends at ${stop} ns, $periods predicted periods.
* Each wire is $segments pi segments inside the subcircuit ring_link.
* Only v($probe) is saved, the one node that the measures read, which keeps the run small in memory.
.lib "$models" $process
.include "$netlist"
.temp $temp
.option reltol=1e-4

vsupply vdd 0 $vdd

.subckt ring_link $link_ports
$network
.ends

$instances
$levels
.control
set num_threads=1
save v($probe)
tran $step ${stop}n 0 $max_step
$measures
rusage trantime
.endc
.end
