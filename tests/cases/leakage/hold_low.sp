* Second simulation of an inverter's leakage with its input low: a transient that holds the input
* at 0 V for 200 ns, and the mean supply current of its last 50 ns times the supply voltage.
.lib "$models" $process
.include "$netlist"
.temp $temp
.option gmin=1e-18 abstol=1e-18 reltol=1e-6

vsupply vdd 0 $vdd
vin in 0 dc 0
xcell $ports $cell
.control
$osdi
set num_threads=1
tran 1n 200n
meas tran supply_current avg i(vsupply) from=150n to=200n
.endc
.end
