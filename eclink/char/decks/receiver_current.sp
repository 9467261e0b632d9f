* eclink receiver capacitance by constant current: $cell pin $pin state $state
* Each pin is held at its start rail until the hold ends, then one constant
* current drives it past the other rail: copy r rises and copy f falls. The
* charge up to a level is the current times the time taken to reach it.
.lib "$models" $process
.include "$netlist"
.temp $temp
.option reltol=1e-4 gmin=$gmin

vsupply vdd 0 $vdd
vhold hold 0 pwl(0 1 ${release}n 1 ${released}n 0)
.model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e13
sholdr pinr 0 hold 0 hold_switch
sholdf pinf vdd hold 0 hold_switch
idriver 0 pinr pwl(0 0 ${release}n 0 ${released}n $current)
idrivef pinf 0 pwl(0 0 ${release}n 0 ${released}n $current)
xr $ports_rise $cell
xf $ports_fall $cell
cloadr outr 0 $load
cloadf outf 0 $load
.control
$osdi
set num_threads=1
tran 1p ${stop}n 0 2p
meas tran start_rise find v(pinr) at=${released}n
meas tran start_fall find v(pinf) at=${released}n
meas tran middle_rise when v(pinr)=$middle_rise rise=1
meas tran end_rise when v(pinr)=$end_rise rise=1
meas tran middle_fall when v(pinf)=$middle_fall fall=1
meas tran end_fall when v(pinf)=$end_fall fall=1
rusage trantime
.endc
.end
