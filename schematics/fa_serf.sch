v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=CIN}
C {devices/opin.sym} -100 -340 0 0 {name=p4 lab=SUM}
C {devices/opin.sym} -100 -320 0 0 {name=p5 lab=COUT}
C {devices/iopin.sym} -100 -300 0 0 {name=p6 lab=VPWR}
C {devices/iopin.sym} -100 -280 0 0 {name=p7 lab=VGND}
C {devices/iopin.sym} -100 -260 0 0 {name=p8 lab=VPB}
C {devices/iopin.sym} -100 -240 0 0 {name=p9 lab=VNB}
T {0.5 V sizing: nfet_01v8_lvt W=0.42, pfet_01v8 W=0.8 per device. Reduced-swing cell: weak levels are restored downstream by schmitt_buf. GDI/pass pfet bodies tie to VPWR (single n-well); the P-input island option is measured in reports/swing.md.} -200 -760 0 0 0.25 0.25 {}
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
N 20 -30 20 -50 {lab=A}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=A}
N 20 30 20 50 {lab=xn}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=xn}
N -20 0 -40 0 {lab=B}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=B}
N 20 0 60 0 {lab=VNB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2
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
N 220 -30 220 -50 {lab=B}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l5 sig_type=std_logic lab=B}
N 220 30 220 50 {lab=xn}
C {devices/lab_pin.sym} 220 50 0 0 {name=l6 sig_type=std_logic lab=xn}
N 180 0 160 0 {lab=A}
C {devices/lab_pin.sym} 160 0 0 0 {name=l7 sig_type=std_logic lab=A}
N 220 0 260 0 {lab=VNB}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M3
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
N 420 -230 420 -250 {lab=VPWR}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l9 sig_type=std_logic lab=VPWR}
N 420 -170 420 -150 {lab=m1}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l10 sig_type=std_logic lab=m1}
N 380 -200 360 -200 {lab=A}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l11 sig_type=std_logic lab=A}
N 420 -200 460 -200 {lab=VPB}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M4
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
N 620 -230 620 -250 {lab=m1}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l13 sig_type=std_logic lab=m1}
N 620 -170 620 -150 {lab=xn}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l14 sig_type=std_logic lab=xn}
N 580 -200 560 -200 {lab=B}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l15 sig_type=std_logic lab=B}
N 620 -200 660 -200 {lab=VPB}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M5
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
N 820 -30 820 -50 {lab=xn}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l17 sig_type=std_logic lab=xn}
N 820 30 820 50 {lab=SUM}
C {devices/lab_pin.sym} 820 50 0 0 {name=l18 sig_type=std_logic lab=SUM}
N 780 0 760 0 {lab=CIN}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=CIN}
N 820 0 860 0 {lab=VNB}
C {devices/lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M6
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
N 1020 -30 1020 -50 {lab=CIN}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l21 sig_type=std_logic lab=CIN}
N 1020 30 1020 50 {lab=SUM}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l22 sig_type=std_logic lab=SUM}
N 980 0 960 0 {lab=xn}
C {devices/lab_pin.sym} 960 0 0 0 {name=l23 sig_type=std_logic lab=xn}
N 1020 0 1060 0 {lab=VNB}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M7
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
N 1220 -230 1220 -250 {lab=VPWR}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l25 sig_type=std_logic lab=VPWR}
N 1220 -170 1220 -150 {lab=m2}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l26 sig_type=std_logic lab=m2}
N 1180 -200 1160 -200 {lab=xn}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l27 sig_type=std_logic lab=xn}
N 1220 -200 1260 -200 {lab=VPB}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M8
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
N 1420 -230 1420 -250 {lab=m2}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l29 sig_type=std_logic lab=m2}
N 1420 -170 1420 -150 {lab=SUM}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l30 sig_type=std_logic lab=SUM}
N 1380 -200 1360 -200 {lab=CIN}
C {devices/lab_pin.sym} 1360 -200 0 0 {name=l31 sig_type=std_logic lab=CIN}
N 1420 -200 1460 -200 {lab=VPB}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M9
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
N 1620 -30 1620 -50 {lab=A}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l33 sig_type=std_logic lab=A}
N 1620 30 1620 50 {lab=COUT}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l34 sig_type=std_logic lab=COUT}
N 1580 0 1560 0 {lab=xn}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l35 sig_type=std_logic lab=xn}
N 1620 0 1660 0 {lab=VNB}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M10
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
N 1820 -230 1820 -250 {lab=CIN}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l37 sig_type=std_logic lab=CIN}
N 1820 -170 1820 -150 {lab=COUT}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l38 sig_type=std_logic lab=COUT}
N 1780 -200 1760 -200 {lab=xn}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l39 sig_type=std_logic lab=xn}
N 1820 -200 1860 -200 {lab=VPB}
C {devices/lab_pin.sym} 1860 -200 0 1 {name=l40 sig_type=std_logic lab=VPB}
