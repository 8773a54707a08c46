v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {0.5 V sizing: measured Ion at W=0.42 L=0.15, 0.5 V tt: nfet_01v8_lvt 47 nA, pfet_01v8 20 nA (ratio 2.4; ss 1.3; see reports/devices.md); drive 8: eight inverters in parallel, n 0.42 / p 1.0 (equal rise and fall at tt).} -200 -760 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {devices/opin.sym} -100 -380 0 0 {name=p2 lab=Y}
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
N 20 -30 20 -50 {lab=Y}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=Y}
N 20 30 20 50 {lab=VGND}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=VGND}
N -20 0 -40 0 {lab=A}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=A}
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
N 270 -30 270 -50 {lab=Y}
C {devices/lab_pin.sym} 270 -50 0 0 {name=l5 sig_type=std_logic lab=Y}
N 270 30 270 50 {lab=VGND}
C {devices/lab_pin.sym} 270 50 0 0 {name=l6 sig_type=std_logic lab=VGND}
N 230 0 210 0 {lab=A}
C {devices/lab_pin.sym} 210 0 0 0 {name=l7 sig_type=std_logic lab=A}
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
N 520 30 520 50 {lab=VGND}
C {devices/lab_pin.sym} 520 50 0 0 {name=l10 sig_type=std_logic lab=VGND}
N 480 0 460 0 {lab=A}
C {devices/lab_pin.sym} 460 0 0 0 {name=l11 sig_type=std_logic lab=A}
N 520 0 560 0 {lab=VNB}
C {devices/lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=M4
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
N 770 -30 770 -50 {lab=Y}
C {devices/lab_pin.sym} 770 -50 0 0 {name=l13 sig_type=std_logic lab=Y}
N 770 30 770 50 {lab=VGND}
C {devices/lab_pin.sym} 770 50 0 0 {name=l14 sig_type=std_logic lab=VGND}
N 730 0 710 0 {lab=A}
C {devices/lab_pin.sym} 710 0 0 0 {name=l15 sig_type=std_logic lab=A}
N 770 0 810 0 {lab=VNB}
C {devices/lab_pin.sym} 810 0 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M5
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
N 1020 -30 1020 -50 {lab=Y}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l17 sig_type=std_logic lab=Y}
N 1020 30 1020 50 {lab=VGND}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l18 sig_type=std_logic lab=VGND}
N 980 0 960 0 {lab=A}
C {devices/lab_pin.sym} 960 0 0 0 {name=l19 sig_type=std_logic lab=A}
N 1020 0 1060 0 {lab=VNB}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 0 0 0 {name=M6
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
N 1270 -30 1270 -50 {lab=Y}
C {devices/lab_pin.sym} 1270 -50 0 0 {name=l21 sig_type=std_logic lab=Y}
N 1270 30 1270 50 {lab=VGND}
C {devices/lab_pin.sym} 1270 50 0 0 {name=l22 sig_type=std_logic lab=VGND}
N 1230 0 1210 0 {lab=A}
C {devices/lab_pin.sym} 1210 0 0 0 {name=l23 sig_type=std_logic lab=A}
N 1270 0 1310 0 {lab=VNB}
C {devices/lab_pin.sym} 1310 0 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M7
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
N 1520 -30 1520 -50 {lab=Y}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l25 sig_type=std_logic lab=Y}
N 1520 30 1520 50 {lab=VGND}
C {devices/lab_pin.sym} 1520 50 0 0 {name=l26 sig_type=std_logic lab=VGND}
N 1480 0 1460 0 {lab=A}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l27 sig_type=std_logic lab=A}
N 1520 0 1560 0 {lab=VNB}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 0 0 0 {name=M8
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
N 1770 -30 1770 -50 {lab=Y}
C {devices/lab_pin.sym} 1770 -50 0 0 {name=l29 sig_type=std_logic lab=Y}
N 1770 30 1770 50 {lab=VGND}
C {devices/lab_pin.sym} 1770 50 0 0 {name=l30 sig_type=std_logic lab=VGND}
N 1730 0 1710 0 {lab=A}
C {devices/lab_pin.sym} 1710 0 0 0 {name=l31 sig_type=std_logic lab=A}
N 1770 0 1810 0 {lab=VNB}
C {devices/lab_pin.sym} 1810 0 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M9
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
N 2020 -330 2020 -350 {lab=VPWR}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l33 sig_type=std_logic lab=VPWR}
N 2020 -270 2020 -250 {lab=Y}
C {devices/lab_pin.sym} 2020 -250 0 0 {name=l34 sig_type=std_logic lab=Y}
N 1980 -300 1960 -300 {lab=A}
C {devices/lab_pin.sym} 1960 -300 0 0 {name=l35 sig_type=std_logic lab=A}
N 2020 -300 2060 -300 {lab=VPB}
C {devices/lab_pin.sym} 2060 -300 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -300 0 0 {name=M10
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
N 2270 -330 2270 -350 {lab=VPWR}
C {devices/lab_pin.sym} 2270 -350 0 0 {name=l37 sig_type=std_logic lab=VPWR}
N 2270 -270 2270 -250 {lab=Y}
C {devices/lab_pin.sym} 2270 -250 0 0 {name=l38 sig_type=std_logic lab=Y}
N 2230 -300 2210 -300 {lab=A}
C {devices/lab_pin.sym} 2210 -300 0 0 {name=l39 sig_type=std_logic lab=A}
N 2270 -300 2310 -300 {lab=VPB}
C {devices/lab_pin.sym} 2310 -300 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=M11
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
N 2520 -330 2520 -350 {lab=VPWR}
C {devices/lab_pin.sym} 2520 -350 0 0 {name=l41 sig_type=std_logic lab=VPWR}
N 2520 -270 2520 -250 {lab=Y}
C {devices/lab_pin.sym} 2520 -250 0 0 {name=l42 sig_type=std_logic lab=Y}
N 2480 -300 2460 -300 {lab=A}
C {devices/lab_pin.sym} 2460 -300 0 0 {name=l43 sig_type=std_logic lab=A}
N 2520 -300 2560 -300 {lab=VPB}
C {devices/lab_pin.sym} 2560 -300 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -300 0 0 {name=M12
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
N 2770 -330 2770 -350 {lab=VPWR}
C {devices/lab_pin.sym} 2770 -350 0 0 {name=l45 sig_type=std_logic lab=VPWR}
N 2770 -270 2770 -250 {lab=Y}
C {devices/lab_pin.sym} 2770 -250 0 0 {name=l46 sig_type=std_logic lab=Y}
N 2730 -300 2710 -300 {lab=A}
C {devices/lab_pin.sym} 2710 -300 0 0 {name=l47 sig_type=std_logic lab=A}
N 2770 -300 2810 -300 {lab=VPB}
C {devices/lab_pin.sym} 2810 -300 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=M13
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
N 3020 -330 3020 -350 {lab=VPWR}
C {devices/lab_pin.sym} 3020 -350 0 0 {name=l49 sig_type=std_logic lab=VPWR}
N 3020 -270 3020 -250 {lab=Y}
C {devices/lab_pin.sym} 3020 -250 0 0 {name=l50 sig_type=std_logic lab=Y}
N 2980 -300 2960 -300 {lab=A}
C {devices/lab_pin.sym} 2960 -300 0 0 {name=l51 sig_type=std_logic lab=A}
N 3020 -300 3060 -300 {lab=VPB}
C {devices/lab_pin.sym} 3060 -300 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -300 0 0 {name=M14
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
N 3270 -330 3270 -350 {lab=VPWR}
C {devices/lab_pin.sym} 3270 -350 0 0 {name=l53 sig_type=std_logic lab=VPWR}
N 3270 -270 3270 -250 {lab=Y}
C {devices/lab_pin.sym} 3270 -250 0 0 {name=l54 sig_type=std_logic lab=Y}
N 3230 -300 3210 -300 {lab=A}
C {devices/lab_pin.sym} 3210 -300 0 0 {name=l55 sig_type=std_logic lab=A}
N 3270 -300 3310 -300 {lab=VPB}
C {devices/lab_pin.sym} 3310 -300 0 1 {name=l56 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -300 0 0 {name=M15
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
N 3520 -330 3520 -350 {lab=VPWR}
C {devices/lab_pin.sym} 3520 -350 0 0 {name=l57 sig_type=std_logic lab=VPWR}
N 3520 -270 3520 -250 {lab=Y}
C {devices/lab_pin.sym} 3520 -250 0 0 {name=l58 sig_type=std_logic lab=Y}
N 3480 -300 3460 -300 {lab=A}
C {devices/lab_pin.sym} 3460 -300 0 0 {name=l59 sig_type=std_logic lab=A}
N 3520 -300 3560 -300 {lab=VPB}
C {devices/lab_pin.sym} 3560 -300 0 1 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 3750 -300 0 0 {name=M16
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
N 3770 -330 3770 -350 {lab=VPWR}
C {devices/lab_pin.sym} 3770 -350 0 0 {name=l61 sig_type=std_logic lab=VPWR}
N 3770 -270 3770 -250 {lab=Y}
C {devices/lab_pin.sym} 3770 -250 0 0 {name=l62 sig_type=std_logic lab=Y}
N 3730 -300 3710 -300 {lab=A}
C {devices/lab_pin.sym} 3710 -300 0 0 {name=l63 sig_type=std_logic lab=A}
N 3770 -300 3810 -300 {lab=VPB}
C {devices/lab_pin.sym} 3810 -300 0 1 {name=l64 sig_type=std_logic lab=VPB}
