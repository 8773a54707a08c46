v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=B}
C {devices/opin.sym} -100 -360 0 0 {name=p3 lab=SUM}
C {devices/opin.sym} -100 -340 0 0 {name=p4 lab=COUT}
C {devices/iopin.sym} -100 -320 0 0 {name=p5 lab=VPWR}
C {devices/iopin.sym} -100 -300 0 0 {name=p6 lab=VGND}
C {devices/iopin.sym} -100 -280 0 0 {name=p7 lab=VPB}
C {devices/iopin.sym} -100 -260 0 0 {name=p8 lab=VNB}
T {0.5 V sizing: measured Ion at W=0.42 L=0.15, 0.5 V tt: nfet_01v8_lvt 47 nA, pfet_01v8 20 nA (ratio 2.4; ss 1.3; see reports/devices.md); pfets drawn W=0.8, nfets W=0.42 (p/n current 0.8 per device); stacks not upsized (slice height limit).} -200 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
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
N 20 -230 20 -250 {lab=VPWR}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l1 sig_type=std_logic lab=VPWR}
N 20 -170 20 -150 {lab=A_b}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l2 sig_type=std_logic lab=A_b}
N -20 -200 -40 -200 {lab=A}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=A}
N 20 -200 60 -200 {lab=VPB}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2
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
N 20 -30 20 -50 {lab=A_b}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l5 sig_type=std_logic lab=A_b}
N 20 30 20 50 {lab=VGND}
C {devices/lab_pin.sym} 20 50 0 0 {name=l6 sig_type=std_logic lab=VGND}
N -20 0 -40 0 {lab=A}
C {devices/lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=A}
N 20 0 60 0 {lab=VNB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3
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
N 220 -230 220 -250 {lab=VPWR}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l9 sig_type=std_logic lab=VPWR}
N 220 -170 220 -150 {lab=B_b}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l10 sig_type=std_logic lab=B_b}
N 180 -200 160 -200 {lab=B}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l11 sig_type=std_logic lab=B}
N 220 -200 260 -200 {lab=VPB}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M4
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
N 220 -30 220 -50 {lab=B_b}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l13 sig_type=std_logic lab=B_b}
N 220 30 220 50 {lab=VGND}
C {devices/lab_pin.sym} 220 50 0 0 {name=l14 sig_type=std_logic lab=VGND}
N 180 0 160 0 {lab=B}
C {devices/lab_pin.sym} 160 0 0 0 {name=l15 sig_type=std_logic lab=B}
N 220 0 260 0 {lab=VNB}
C {devices/lab_pin.sym} 260 0 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -340 0 0 {name=M5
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
N 420 -370 420 -390 {lab=VPWR}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l17 sig_type=std_logic lab=VPWR}
N 420 -310 420 -290 {lab=m}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l18 sig_type=std_logic lab=m}
N 380 -340 360 -340 {lab=A}
C {devices/lab_pin.sym} 360 -340 0 0 {name=l19 sig_type=std_logic lab=A}
N 420 -340 460 -340 {lab=VPB}
C {devices/lab_pin.sym} 460 -340 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M6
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
N 420 -230 420 -250 {lab=m}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l21 sig_type=std_logic lab=m}
N 420 -170 420 -150 {lab=SUM}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l22 sig_type=std_logic lab=SUM}
N 380 -200 360 -200 {lab=B_b}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l23 sig_type=std_logic lab=B_b}
N 420 -200 460 -200 {lab=VPB}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M7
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
N 420 -30 420 -50 {lab=SUM}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l25 sig_type=std_logic lab=SUM}
N 420 30 420 50 {lab=n1}
C {devices/lab_pin.sym} 420 50 0 0 {name=l26 sig_type=std_logic lab=n1}
N 380 0 360 0 {lab=B}
C {devices/lab_pin.sym} 360 0 0 0 {name=l27 sig_type=std_logic lab=B}
N 420 0 460 0 {lab=VNB}
C {devices/lab_pin.sym} 460 0 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 140 0 0 {name=M8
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
N 420 110 420 90 {lab=n1}
C {devices/lab_pin.sym} 420 90 0 0 {name=l29 sig_type=std_logic lab=n1}
N 420 170 420 190 {lab=VGND}
C {devices/lab_pin.sym} 420 190 0 0 {name=l30 sig_type=std_logic lab=VGND}
N 380 140 360 140 {lab=A}
C {devices/lab_pin.sym} 360 140 0 0 {name=l31 sig_type=std_logic lab=A}
N 420 140 460 140 {lab=VNB}
C {devices/lab_pin.sym} 460 140 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -340 0 0 {name=M9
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
N 620 -370 620 -390 {lab=VPWR}
C {devices/lab_pin.sym} 620 -390 0 0 {name=l33 sig_type=std_logic lab=VPWR}
N 620 -310 620 -290 {lab=m}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l34 sig_type=std_logic lab=m}
N 580 -340 560 -340 {lab=B}
C {devices/lab_pin.sym} 560 -340 0 0 {name=l35 sig_type=std_logic lab=B}
N 620 -340 660 -340 {lab=VPB}
C {devices/lab_pin.sym} 660 -340 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M10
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
N 620 -230 620 -250 {lab=m}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l37 sig_type=std_logic lab=m}
N 620 -170 620 -150 {lab=SUM}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l38 sig_type=std_logic lab=SUM}
N 580 -200 560 -200 {lab=A_b}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l39 sig_type=std_logic lab=A_b}
N 620 -200 660 -200 {lab=VPB}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M11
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
N 620 -30 620 -50 {lab=SUM}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l41 sig_type=std_logic lab=SUM}
N 620 30 620 50 {lab=n2}
C {devices/lab_pin.sym} 620 50 0 0 {name=l42 sig_type=std_logic lab=n2}
N 580 0 560 0 {lab=B_b}
C {devices/lab_pin.sym} 560 0 0 0 {name=l43 sig_type=std_logic lab=B_b}
N 620 0 660 0 {lab=VNB}
C {devices/lab_pin.sym} 660 0 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 140 0 0 {name=M12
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
N 620 110 620 90 {lab=n2}
C {devices/lab_pin.sym} 620 90 0 0 {name=l45 sig_type=std_logic lab=n2}
N 620 170 620 190 {lab=VGND}
C {devices/lab_pin.sym} 620 190 0 0 {name=l46 sig_type=std_logic lab=VGND}
N 580 140 560 140 {lab=A_b}
C {devices/lab_pin.sym} 560 140 0 0 {name=l47 sig_type=std_logic lab=A_b}
N 620 140 660 140 {lab=VNB}
C {devices/lab_pin.sym} 660 140 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -340 0 0 {name=M13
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
N 820 -370 820 -390 {lab=VPWR}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l49 sig_type=std_logic lab=VPWR}
N 820 -310 820 -290 {lab=p1}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l50 sig_type=std_logic lab=p1}
N 780 -340 760 -340 {lab=A_b}
C {devices/lab_pin.sym} 760 -340 0 0 {name=l51 sig_type=std_logic lab=A_b}
N 820 -340 860 -340 {lab=VPB}
C {devices/lab_pin.sym} 860 -340 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M14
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
N 820 -230 820 -250 {lab=p1}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l53 sig_type=std_logic lab=p1}
N 820 -170 820 -150 {lab=COUT}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l54 sig_type=std_logic lab=COUT}
N 780 -200 760 -200 {lab=B_b}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l55 sig_type=std_logic lab=B_b}
N 820 -200 860 -200 {lab=VPB}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l56 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M15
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
N 820 -30 820 -50 {lab=COUT}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l57 sig_type=std_logic lab=COUT}
N 820 30 820 50 {lab=VGND}
C {devices/lab_pin.sym} 820 50 0 0 {name=l58 sig_type=std_logic lab=VGND}
N 780 0 760 0 {lab=A_b}
C {devices/lab_pin.sym} 760 0 0 0 {name=l59 sig_type=std_logic lab=A_b}
N 820 0 860 0 {lab=VNB}
C {devices/lab_pin.sym} 860 0 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M16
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
N 1020 -30 1020 -50 {lab=COUT}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l61 sig_type=std_logic lab=COUT}
N 1020 30 1020 50 {lab=VGND}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l62 sig_type=std_logic lab=VGND}
N 980 0 960 0 {lab=B_b}
C {devices/lab_pin.sym} 960 0 0 0 {name=l63 sig_type=std_logic lab=B_b}
N 1020 0 1060 0 {lab=VNB}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l64 sig_type=std_logic lab=VNB}
