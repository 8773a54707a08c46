v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {0.5 V sizing: measured Ion at W=0.42 L=0.15, 0.5 V tt: nfet_01v8_lvt 47 nA, pfet_01v8 20 nA (ratio 2.4; ss 1.3; see reports/devices.md); pull-down A1 || A2 in series with B1; pull-up A1-A2 stack beside B1.} -200 -760 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=A1}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=A2}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=B1}
C {devices/opin.sym} -100 -340 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -100 -320 0 0 {name=p5 lab=VPWR}
C {devices/iopin.sym} -100 -300 0 0 {name=p6 lab=VGND}
C {devices/iopin.sym} -100 -280 0 0 {name=p7 lab=VPB}
C {devices/iopin.sym} -100 -260 0 0 {name=p8 lab=VNB}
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
N 20 -30 20 -50 {lab=m}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=m}
N 20 30 20 50 {lab=VGND}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=VGND}
N -20 0 -40 0 {lab=A1}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=A1}
N 20 0 60 0 {lab=VNB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=M2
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
N 270 -30 270 -50 {lab=m}
C {devices/lab_pin.sym} 270 -50 0 0 {name=l5 sig_type=std_logic lab=m}
N 270 30 270 50 {lab=VGND}
C {devices/lab_pin.sym} 270 50 0 0 {name=l6 sig_type=std_logic lab=VGND}
N 230 0 210 0 {lab=A2}
C {devices/lab_pin.sym} 210 0 0 0 {name=l7 sig_type=std_logic lab=A2}
N 270 0 310 0 {lab=VNB}
C {devices/lab_pin.sym} 310 0 0 1 {name=l8 sig_type=std_logic lab=VNB}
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
N 520 -30 520 -50 {lab=Y}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l9 sig_type=std_logic lab=Y}
N 520 30 520 50 {lab=m}
C {devices/lab_pin.sym} 520 50 0 0 {name=l10 sig_type=std_logic lab=m}
N 480 0 460 0 {lab=B1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l11 sig_type=std_logic lab=B1}
N 520 0 560 0 {lab=VNB}
C {devices/lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 750 -300 0 0 {name=M4
L=0.15
W=0.8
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
N 770 -330 770 -350 {lab=p1}
C {devices/lab_pin.sym} 770 -350 0 0 {name=l13 sig_type=std_logic lab=p1}
N 770 -270 770 -250 {lab=Y}
C {devices/lab_pin.sym} 770 -250 0 0 {name=l14 sig_type=std_logic lab=Y}
N 730 -300 710 -300 {lab=A1}
C {devices/lab_pin.sym} 710 -300 0 0 {name=l15 sig_type=std_logic lab=A1}
N 770 -300 810 -300 {lab=VPB}
C {devices/lab_pin.sym} 810 -300 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M5
L=0.15
W=0.8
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
N 1020 -330 1020 -350 {lab=VPWR}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l17 sig_type=std_logic lab=VPWR}
N 1020 -270 1020 -250 {lab=p1}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l18 sig_type=std_logic lab=p1}
N 980 -300 960 -300 {lab=A2}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l19 sig_type=std_logic lab=A2}
N 1020 -300 1060 -300 {lab=VPB}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -300 0 0 {name=M6
L=0.15
W=0.8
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
N 1270 -330 1270 -350 {lab=VPWR}
C {devices/lab_pin.sym} 1270 -350 0 0 {name=l21 sig_type=std_logic lab=VPWR}
N 1270 -270 1270 -250 {lab=Y}
C {devices/lab_pin.sym} 1270 -250 0 0 {name=l22 sig_type=std_logic lab=Y}
N 1230 -300 1210 -300 {lab=B1}
C {devices/lab_pin.sym} 1210 -300 0 0 {name=l23 sig_type=std_logic lab=B1}
N 1270 -300 1310 -300 {lab=VPB}
C {devices/lab_pin.sym} 1310 -300 0 1 {name=l24 sig_type=std_logic lab=VPB}
