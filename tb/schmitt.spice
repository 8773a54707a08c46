* Avens Schmitt bench: $cell in $lib, corner $corner, VDD=$vdd V, $temp C; quasi-static triangle on A
* (0 -> VDD in $ramp s, back to 0 in $ramp s), $load F on the output: VIH on the way up, VIL on the way down.
.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $model
.include $netlist
.option temp=$temp tnom=25
.option gmin=1e-15
VDD vpwr 0 $vdd
VSS vgnd 0 0
VA in_a 0 PWL(0 0 $ramp $vdd $ramp2 0)
XDUT $ports $subckt
$loads
.meas tran vih FIND v(in_a) WHEN v($out)=$half $updir=1
.meas tran vil FIND v(in_a) WHEN v($out)=$half $downdir=1
.control
tran $step $ramp2
.endc
.end
