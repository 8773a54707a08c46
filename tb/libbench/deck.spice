* Avens independent Liberty bench (issue 23, tb/libbench.py): $top, $liberty
* $section, $temp C, VDD = $vdd V.  $title
* Every input is an ideal linear ramp (what STA assumes), every instance has its own supply source.
$models
.include $netlist
.temp $temp
* the switch that holds a three-state output at its level before the enabling edge
.model benchsw sw vt=$half vh=0 ron=100 roff=1e16
* the charge meters count from here
VRST rst 0 PWL(0 $vdd_ $reset $vdd_ {$reset + 1e-12} 0)
.options klu
.option gmin=1e-15 reltol=$reltol trtol=$trtol
$instances
$measures
.control
$op
$tran
.endc
.end
