* Avens DC bench: tieh in avens_s8, corner tt, VDD=0.5 V, 25 C
.option temp=25 tnom=25
.option gmin=1e-15
VDD vpwr 0 0.5
VSS vgnd 0 0
XDUT out_hi vgnd vpwr vpwr vgnd avens_s8__tieh
RL out_hi vgnd 1e+09
CL out_hi 0 5e-15
.control
op
let vout=v(out_hi)
echo AVENS_VOUT $&vout
.endc
.end
