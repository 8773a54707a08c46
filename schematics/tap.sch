v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -400 0 0 {name=p1 lab=VPWR}
C {devices/iopin.sym} -100 -380 0 0 {name=p2 lab=VGND}
