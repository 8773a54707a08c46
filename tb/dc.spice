* Avens DC bench: $cell in $lib, corner $corner, VDD=$vdd V, $temp C
.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $model
.include $netlist
.option temp=$temp tnom=25
.option gmin=1e-15
VDD vpwr 0 $vdd
VSS vgnd 0 0
XDUT $ports $subckt
$loads
.control
op
$prints
.endc
.end
