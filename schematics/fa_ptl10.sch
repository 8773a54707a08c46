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
N 20 -30 20 -50 {lab=VGND}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VGND}
N 20 30 20 50 {lab=x1}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=x1}
N -20 0 -40 0 {lab=B}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=B}
N 20 0 60 0 {lab=VNB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2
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
N 220 -230 220 -250 {lab=A}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l5 sig_type=std_logic lab=A}
N 220 -170 220 -150 {lab=x1}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l6 sig_type=std_logic lab=x1}
N 180 -200 160 -200 {lab=B}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l7 sig_type=std_logic lab=B}
N 220 -200 260 -200 {lab=VPB}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l8 sig_type=std_logic lab=VPB}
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
N 420 -230 420 -250 {lab=x1}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l9 sig_type=std_logic lab=x1}
N 420 -170 420 -150 {lab=B}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l10 sig_type=std_logic lab=B}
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
N 620 -230 620 -250 {lab=B}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l13 sig_type=std_logic lab=B}
N 620 -170 620 -150 {lab=x1}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l14 sig_type=std_logic lab=x1}
N 580 -200 560 -200 {lab=A}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l15 sig_type=std_logic lab=A}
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
N 820 -30 820 -50 {lab=VGND}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l17 sig_type=std_logic lab=VGND}
N 820 30 820 50 {lab=SUM}
C {devices/lab_pin.sym} 820 50 0 0 {name=l18 sig_type=std_logic lab=SUM}
N 780 0 760 0 {lab=CIN}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=CIN}
N 820 0 860 0 {lab=VNB}
C {devices/lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M6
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
N 1020 -230 1020 -250 {lab=x1}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l21 sig_type=std_logic lab=x1}
N 1020 -170 1020 -150 {lab=SUM}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l22 sig_type=std_logic lab=SUM}
N 980 -200 960 -200 {lab=CIN}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l23 sig_type=std_logic lab=CIN}
N 1020 -200 1060 -200 {lab=VPB}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l24 sig_type=std_logic lab=VPB}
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
N 1220 -230 1220 -250 {lab=SUM}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l25 sig_type=std_logic lab=SUM}
N 1220 -170 1220 -150 {lab=CIN}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l26 sig_type=std_logic lab=CIN}
N 1180 -200 1160 -200 {lab=x1}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l27 sig_type=std_logic lab=x1}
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
N 1420 -230 1420 -250 {lab=CIN}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l29 sig_type=std_logic lab=CIN}
N 1420 -170 1420 -150 {lab=SUM}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l30 sig_type=std_logic lab=SUM}
N 1380 -200 1360 -200 {lab=x1}
C {devices/lab_pin.sym} 1360 -200 0 0 {name=l31 sig_type=std_logic lab=x1}
N 1420 -200 1460 -200 {lab=VPB}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M9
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
N 1620 -230 1620 -250 {lab=VGND}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l33 sig_type=std_logic lab=VGND}
N 1620 -170 1620 -150 {lab=ab}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l34 sig_type=std_logic lab=ab}
N 1580 -200 1560 -200 {lab=A}
C {devices/lab_pin.sym} 1560 -200 0 0 {name=l35 sig_type=std_logic lab=A}
N 1620 -200 1660 -200 {lab=VPB}
C {devices/lab_pin.sym} 1660 -200 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M10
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
N 1820 -30 1820 -50 {lab=B}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l37 sig_type=std_logic lab=B}
N 1820 30 1820 50 {lab=ab}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l38 sig_type=std_logic lab=ab}
N 1780 0 1760 0 {lab=A}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l39 sig_type=std_logic lab=A}
N 1820 0 1860 0 {lab=VNB}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l40 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M11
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
N 2020 -230 2020 -250 {lab=ab}
C {devices/lab_pin.sym} 2020 -250 0 0 {name=l41 sig_type=std_logic lab=ab}
N 2020 -170 2020 -150 {lab=COUT}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l42 sig_type=std_logic lab=COUT}
N 1980 -200 1960 -200 {lab=x1}
C {devices/lab_pin.sym} 1960 -200 0 0 {name=l43 sig_type=std_logic lab=x1}
N 2020 -200 2060 -200 {lab=VPB}
C {devices/lab_pin.sym} 2060 -200 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=M12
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
N 2220 -30 2220 -50 {lab=CIN}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l45 sig_type=std_logic lab=CIN}
N 2220 30 2220 50 {lab=COUT}
C {devices/lab_pin.sym} 2220 50 0 0 {name=l46 sig_type=std_logic lab=COUT}
N 2180 0 2160 0 {lab=x1}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l47 sig_type=std_logic lab=x1}
N 2220 0 2260 0 {lab=VNB}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M13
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
N 2420 -230 2420 -250 {lab=x1}
C {devices/lab_pin.sym} 2420 -250 0 0 {name=l49 sig_type=std_logic lab=x1}
N 2420 -170 2420 -150 {lab=B}
C {devices/lab_pin.sym} 2420 -150 0 0 {name=l50 sig_type=std_logic lab=B}
N 2380 -200 2360 -200 {lab=A}
C {devices/lab_pin.sym} 2360 -200 0 0 {name=l51 sig_type=std_logic lab=A}
N 2420 -200 2460 -200 {lab=VPB}
C {devices/lab_pin.sym} 2460 -200 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M14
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
N 2620 -230 2620 -250 {lab=SUM}
C {devices/lab_pin.sym} 2620 -250 0 0 {name=l53 sig_type=std_logic lab=SUM}
N 2620 -170 2620 -150 {lab=CIN}
C {devices/lab_pin.sym} 2620 -150 0 0 {name=l54 sig_type=std_logic lab=CIN}
N 2580 -200 2560 -200 {lab=x1}
C {devices/lab_pin.sym} 2560 -200 0 0 {name=l55 sig_type=std_logic lab=x1}
N 2620 -200 2660 -200 {lab=VPB}
C {devices/lab_pin.sym} 2660 -200 0 1 {name=l56 sig_type=std_logic lab=VPB}
