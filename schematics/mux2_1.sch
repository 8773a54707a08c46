v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {0.5 V sizing: measured Ion at W=0.42 L=0.15, 0.5 V tt: nfet_01v8_lvt 47 nA, pfet_01v8 20 nA (ratio 2.4; ss 1.3; see reports/devices.md); static mux: S_B = !S, X_b = !(A0 S_B + A1 S), X = !X_b; inputs on gates only; all pfets W=0.8.} -200 -760 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=S}
C {devices/opin.sym} -100 -340 0 0 {name=p4 lab=X}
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
N 20 -30 20 -50 {lab=S_B}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=S_B}
N 20 30 20 50 {lab=VGND}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=VGND}
N -20 0 -40 0 {lab=S}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=S}
N 20 0 60 0 {lab=VNB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 250 -300 0 0 {name=M2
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
N 270 -330 270 -350 {lab=VPWR}
C {devices/lab_pin.sym} 270 -350 0 0 {name=l5 sig_type=std_logic lab=VPWR}
N 270 -270 270 -250 {lab=S_B}
C {devices/lab_pin.sym} 270 -250 0 0 {name=l6 sig_type=std_logic lab=S_B}
N 230 -300 210 -300 {lab=S}
C {devices/lab_pin.sym} 210 -300 0 0 {name=l7 sig_type=std_logic lab=S}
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
N 520 -30 520 -50 {lab=X_b}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l9 sig_type=std_logic lab=X_b}
N 520 30 520 50 {lab=n1}
C {devices/lab_pin.sym} 520 50 0 0 {name=l10 sig_type=std_logic lab=n1}
N 480 0 460 0 {lab=A0}
C {devices/lab_pin.sym} 460 0 0 0 {name=l11 sig_type=std_logic lab=A0}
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
N 770 -30 770 -50 {lab=n1}
C {devices/lab_pin.sym} 770 -50 0 0 {name=l13 sig_type=std_logic lab=n1}
N 770 30 770 50 {lab=VGND}
C {devices/lab_pin.sym} 770 50 0 0 {name=l14 sig_type=std_logic lab=VGND}
N 730 0 710 0 {lab=S_B}
C {devices/lab_pin.sym} 710 0 0 0 {name=l15 sig_type=std_logic lab=S_B}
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
N 1020 -30 1020 -50 {lab=X_b}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l17 sig_type=std_logic lab=X_b}
N 1020 30 1020 50 {lab=n2}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l18 sig_type=std_logic lab=n2}
N 980 0 960 0 {lab=A1}
C {devices/lab_pin.sym} 960 0 0 0 {name=l19 sig_type=std_logic lab=A1}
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
N 1270 -30 1270 -50 {lab=n2}
C {devices/lab_pin.sym} 1270 -50 0 0 {name=l21 sig_type=std_logic lab=n2}
N 1270 30 1270 50 {lab=VGND}
C {devices/lab_pin.sym} 1270 50 0 0 {name=l22 sig_type=std_logic lab=VGND}
N 1230 0 1210 0 {lab=S}
C {devices/lab_pin.sym} 1210 0 0 0 {name=l23 sig_type=std_logic lab=S}
N 1270 0 1310 0 {lab=VNB}
C {devices/lab_pin.sym} 1310 0 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M7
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
N 1520 -330 1520 -350 {lab=VPWR}
C {devices/lab_pin.sym} 1520 -350 0 0 {name=l25 sig_type=std_logic lab=VPWR}
N 1520 -270 1520 -250 {lab=m}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l26 sig_type=std_logic lab=m}
N 1480 -300 1460 -300 {lab=A0}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l27 sig_type=std_logic lab=A0}
N 1520 -300 1560 -300 {lab=VPB}
C {devices/lab_pin.sym} 1560 -300 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -300 0 0 {name=M8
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
N 1770 -330 1770 -350 {lab=VPWR}
C {devices/lab_pin.sym} 1770 -350 0 0 {name=l29 sig_type=std_logic lab=VPWR}
N 1770 -270 1770 -250 {lab=m}
C {devices/lab_pin.sym} 1770 -250 0 0 {name=l30 sig_type=std_logic lab=m}
N 1730 -300 1710 -300 {lab=S_B}
C {devices/lab_pin.sym} 1710 -300 0 0 {name=l31 sig_type=std_logic lab=S_B}
N 1770 -300 1810 -300 {lab=VPB}
C {devices/lab_pin.sym} 1810 -300 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M9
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
N 2020 -330 2020 -350 {lab=m}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l33 sig_type=std_logic lab=m}
N 2020 -270 2020 -250 {lab=X_b}
C {devices/lab_pin.sym} 2020 -250 0 0 {name=l34 sig_type=std_logic lab=X_b}
N 1980 -300 1960 -300 {lab=S}
C {devices/lab_pin.sym} 1960 -300 0 0 {name=l35 sig_type=std_logic lab=S}
N 2020 -300 2060 -300 {lab=VPB}
C {devices/lab_pin.sym} 2060 -300 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -300 0 0 {name=M10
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
N 2270 -330 2270 -350 {lab=m}
C {devices/lab_pin.sym} 2270 -350 0 0 {name=l37 sig_type=std_logic lab=m}
N 2270 -270 2270 -250 {lab=X_b}
C {devices/lab_pin.sym} 2270 -250 0 0 {name=l38 sig_type=std_logic lab=X_b}
N 2230 -300 2210 -300 {lab=A1}
C {devices/lab_pin.sym} 2210 -300 0 0 {name=l39 sig_type=std_logic lab=A1}
N 2270 -300 2310 -300 {lab=VPB}
C {devices/lab_pin.sym} 2310 -300 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=M11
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
N 2520 -30 2520 -50 {lab=X}
C {devices/lab_pin.sym} 2520 -50 0 0 {name=l41 sig_type=std_logic lab=X}
N 2520 30 2520 50 {lab=VGND}
C {devices/lab_pin.sym} 2520 50 0 0 {name=l42 sig_type=std_logic lab=VGND}
N 2480 0 2460 0 {lab=X_b}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l43 sig_type=std_logic lab=X_b}
N 2520 0 2560 0 {lab=VNB}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -300 0 0 {name=M12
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
N 2770 -330 2770 -350 {lab=VPWR}
C {devices/lab_pin.sym} 2770 -350 0 0 {name=l45 sig_type=std_logic lab=VPWR}
N 2770 -270 2770 -250 {lab=X}
C {devices/lab_pin.sym} 2770 -250 0 0 {name=l46 sig_type=std_logic lab=X}
N 2730 -300 2710 -300 {lab=X_b}
C {devices/lab_pin.sym} 2710 -300 0 0 {name=l47 sig_type=std_logic lab=X_b}
N 2770 -300 2810 -300 {lab=VPB}
C {devices/lab_pin.sym} 2810 -300 0 1 {name=l48 sig_type=std_logic lab=VPB}
