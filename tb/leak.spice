* Avens leakage bench: $cell, corner $corner, VDD=$vdd V, $temp C; DC operating point per input vector,
* gmin 1e-15 so that it does not inflate the pA currents.
.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $model
.include $netlist
.option temp=$temp tnom=25
.option gmin=1e-15
VDD vpwr 0 $vdd
VSS vgnd 0 0
$sources
XDUT $ports $subckt
$loads
.control
$steps
.endc
.end
