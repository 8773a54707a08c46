v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=B}
C {devices/opin.sym} -100 -360 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -100 -340 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} -100 -320 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} -100 -300 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -100 -280 0 0 {name=p7 lab=VNB}
T {XNOR2, 10T: n2 = NAND(A, B), Y = OAI21 = !((A + B).n2). 0.5 V sizing: measured Ion at W=0.42 L=0.15, 0.5 V tt: nfet_01v8_lvt 47 nA, pfet_01v8 20 nA (ratio 2.4; ss 1.3; see reports/devices.md); pfets W=0.8, nfets W=0.42.} -200 -760 0 0 0.25 0.25 {}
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
N 20 -30 20 -50 {lab=x1}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=x1}
N 20 30 20 50 {lab=VGND}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=VGND}
N -20 0 -40 0 {lab=A}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=A}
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
N 220 -30 220 -50 {lab=n2}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l5 sig_type=std_logic lab=n2}
N 220 30 220 50 {lab=x1}
C {devices/lab_pin.sym} 220 50 0 0 {name=l6 sig_type=std_logic lab=x1}
N 180 0 160 0 {lab=B}
C {devices/lab_pin.sym} 160 0 0 0 {name=l7 sig_type=std_logic lab=B}
N 220 0 260 0 {lab=VNB}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3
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
N 420 -30 420 -50 {lab=VPWR}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l9 sig_type=std_logic lab=VPWR}
N 420 30 420 50 {lab=n2}
C {devices/lab_pin.sym} 420 50 0 0 {name=l10 sig_type=std_logic lab=n2}
N 380 0 360 0 {lab=A}
C {devices/lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=A}
N 420 0 460 0 {lab=VPB}
C {devices/lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4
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
N 620 -30 620 -50 {lab=VPWR}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l13 sig_type=std_logic lab=VPWR}
N 620 30 620 50 {lab=n2}
C {devices/lab_pin.sym} 620 50 0 0 {name=l14 sig_type=std_logic lab=n2}
N 580 0 560 0 {lab=B}
C {devices/lab_pin.sym} 560 0 0 0 {name=l15 sig_type=std_logic lab=B}
N 620 0 660 0 {lab=VPB}
C {devices/lab_pin.sym} 660 0 0 1 {name=l16 sig_type=std_logic lab=VPB}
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
N 820 -30 820 -50 {lab=m}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l17 sig_type=std_logic lab=m}
N 820 30 820 50 {lab=VGND}
C {devices/lab_pin.sym} 820 50 0 0 {name=l18 sig_type=std_logic lab=VGND}
N 780 0 760 0 {lab=A}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=A}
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
N 1020 -30 1020 -50 {lab=m}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l21 sig_type=std_logic lab=m}
N 1020 30 1020 50 {lab=VGND}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l22 sig_type=std_logic lab=VGND}
N 980 0 960 0 {lab=B}
C {devices/lab_pin.sym} 960 0 0 0 {name=l23 sig_type=std_logic lab=B}
N 1020 0 1060 0 {lab=VNB}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M7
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
N 20 270 20 250 {lab=Y}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=Y}
N 20 330 20 350 {lab=m}
C {devices/lab_pin.sym} 20 350 0 0 {name=l26 sig_type=std_logic lab=m}
N -20 300 -40 300 {lab=n2}
C {devices/lab_pin.sym} -40 300 0 0 {name=l27 sig_type=std_logic lab=n2}
N 20 300 60 300 {lab=VNB}
C {devices/lab_pin.sym} 60 300 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M8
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
N 220 270 220 250 {lab=y1}
C {devices/lab_pin.sym} 220 250 0 0 {name=l29 sig_type=std_logic lab=y1}
N 220 330 220 350 {lab=Y}
C {devices/lab_pin.sym} 220 350 0 0 {name=l30 sig_type=std_logic lab=Y}
N 180 300 160 300 {lab=A}
C {devices/lab_pin.sym} 160 300 0 0 {name=l31 sig_type=std_logic lab=A}
N 220 300 260 300 {lab=VPB}
C {devices/lab_pin.sym} 260 300 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M9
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
N 420 270 420 250 {lab=VPWR}
C {devices/lab_pin.sym} 420 250 0 0 {name=l33 sig_type=std_logic lab=VPWR}
N 420 330 420 350 {lab=y1}
C {devices/lab_pin.sym} 420 350 0 0 {name=l34 sig_type=std_logic lab=y1}
N 380 300 360 300 {lab=B}
C {devices/lab_pin.sym} 360 300 0 0 {name=l35 sig_type=std_logic lab=B}
N 420 300 460 300 {lab=VPB}
C {devices/lab_pin.sym} 460 300 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M10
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
N 620 270 620 250 {lab=VPWR}
C {devices/lab_pin.sym} 620 250 0 0 {name=l37 sig_type=std_logic lab=VPWR}
N 620 330 620 350 {lab=Y}
C {devices/lab_pin.sym} 620 350 0 0 {name=l38 sig_type=std_logic lab=Y}
N 580 300 560 300 {lab=n2}
C {devices/lab_pin.sym} 560 300 0 0 {name=l39 sig_type=std_logic lab=n2}
N 620 300 660 300 {lab=VPB}
C {devices/lab_pin.sym} 660 300 0 1 {name=l40 sig_type=std_logic lab=VPB}
