* Avens width bench: on-current of one device per width, corner $corner, 25 C, |Vgs| = |Vds| = 0.5 V,
* source and body on their rail (the retarget goals: current per um against W at 0.5 V).
.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner
.option temp=25 tnom=25
.option gmin=1e-15
VS s 0 0.5
$devices
.control
op
$echoes
.endc
.end
