v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {0.5 V sizing: measured Ion at W=0.42 L=0.15, 0.5 V tt: nfet_01v8_lvt 47 nA, pfet_01v8 20 nA (ratio 2.4; ss 1.3; see reports/devices.md); clock buffer: both stages n 0.42 / p 1.0 (p/n 2.38 = the tt current ratio: equal rise and fall at tt).} -200 -760 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {devices/opin.sym} -100 -380 0 0 {name=p2 lab=X}
C {devices/iopin.sym} -100 -360 0 0 {name=p3 lab=VPWR}
C {devices/iopin.sym} -100 -340 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} -100 -320 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} -100 -300 0 0 {name=p6 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -30 20 -50 {lab=a_n}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=a_n}
N 20 30 20 50 {lab=VGND}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=VGND}
N -20 0 -40 0 {lab=A}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=A}
N 20 0 60 0 {lab=VNB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 250 -300 0 0 {name=M2
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 270 -330 270 -350 {lab=VPWR}
C {devices/lab_pin.sym} 270 -350 0 0 {name=l5 sig_type=std_logic lab=VPWR}
N 270 -270 270 -250 {lab=a_n}
C {devices/lab_pin.sym} 270 -250 0 0 {name=l6 sig_type=std_logic lab=a_n}
N 230 -300 210 -300 {lab=A}
C {devices/lab_pin.sym} 210 -300 0 0 {name=l7 sig_type=std_logic lab=A}
N 270 -300 310 -300 {lab=VPB}
C {devices/lab_pin.sym} 310 -300 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 520 -30 520 -50 {lab=X}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l9 sig_type=std_logic lab=X}
N 520 30 520 50 {lab=VGND}
C {devices/lab_pin.sym} 520 50 0 0 {name=l10 sig_type=std_logic lab=VGND}
N 480 0 460 0 {lab=a_n}
C {devices/lab_pin.sym} 460 0 0 0 {name=l11 sig_type=std_logic lab=a_n}
N 520 0 560 0 {lab=VNB}
C {devices/lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 750 -300 0 0 {name=M4
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 770 -330 770 -350 {lab=VPWR}
C {devices/lab_pin.sym} 770 -350 0 0 {name=l13 sig_type=std_logic lab=VPWR}
N 770 -270 770 -250 {lab=X}
C {devices/lab_pin.sym} 770 -250 0 0 {name=l14 sig_type=std_logic lab=X}
N 730 -300 710 -300 {lab=a_n}
C {devices/lab_pin.sym} 710 -300 0 0 {name=l15 sig_type=std_logic lab=a_n}
N 770 -300 810 -300 {lab=VPB}
C {devices/lab_pin.sym} 810 -300 0 1 {name=l16 sig_type=std_logic lab=VPB}
