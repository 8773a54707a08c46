* Avens logic bench: $cell in $lib, corner $corner, VDD=$vdd V, $temp C, $load F per output
* Every single-input transition from every state, period $period s; levels measured $guard s before the end of each vector.
.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $model
.include $netlist
.option temp=$temp tnom=25
.option gmin=1e-15
$options
VDD vpwr 0 $vdd
VSS vgnd 0 0
$sources
XDUT $ports $subckt
$loads
$meas
.control
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step
wrdata $wave $probes i(VDD)
.endc
.end
