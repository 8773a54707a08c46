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
T {fa_ptl8, 0.5 V sizing (reports/sizing.md): x1 = A^B by a 3T XOR (nfet W=0.42 gate B; A-passing pfet thirteen fingers W=0.8 gate B; pass pfet gate A three fingers W=0.8); SUM = CIN^x1 with CIN on the supply port (nfet W=0.42 gate x1; CIN-passing pfet three fingers W=0.8 gate x1; pass pfet gate CIN three fingers W=0.8); COUT = x1 ? CIN : A by eight nfets W=0.42 and eight pfets W=0.8 gated by x1. Pfet bodies on VPWR.} -200 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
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
N -20 0 -40 0 {lab=B}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=B}
N 20 0 60 0 {lab=VNB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA10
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
N 220 -30 220 -50 {lab=A}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l5 sig_type=std_logic lab=A}
N 220 30 220 50 {lab=x1}
C {devices/lab_pin.sym} 220 50 0 0 {name=l6 sig_type=std_logic lab=x1}
N 180 0 160 0 {lab=B}
C {devices/lab_pin.sym} 160 0 0 0 {name=l7 sig_type=std_logic lab=B}
N 220 0 260 0 {lab=VPB}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA11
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
N 420 -30 420 -50 {lab=A}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l9 sig_type=std_logic lab=A}
N 420 30 420 50 {lab=x1}
C {devices/lab_pin.sym} 420 50 0 0 {name=l10 sig_type=std_logic lab=x1}
N 380 0 360 0 {lab=B}
C {devices/lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=B}
N 420 0 460 0 {lab=VPB}
C {devices/lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPA12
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
N 620 -30 620 -50 {lab=A}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l13 sig_type=std_logic lab=A}
N 620 30 620 50 {lab=x1}
C {devices/lab_pin.sym} 620 50 0 0 {name=l14 sig_type=std_logic lab=x1}
N 580 0 560 0 {lab=B}
C {devices/lab_pin.sym} 560 0 0 0 {name=l15 sig_type=std_logic lab=B}
N 620 0 660 0 {lab=VPB}
C {devices/lab_pin.sym} 660 0 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPA13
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
N 820 -30 820 -50 {lab=A}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l17 sig_type=std_logic lab=A}
N 820 30 820 50 {lab=x1}
C {devices/lab_pin.sym} 820 50 0 0 {name=l18 sig_type=std_logic lab=x1}
N 780 0 760 0 {lab=B}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=B}
N 820 0 860 0 {lab=VPB}
C {devices/lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPA14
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
N 1020 -30 1020 -50 {lab=A}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l21 sig_type=std_logic lab=A}
N 1020 30 1020 50 {lab=x1}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l22 sig_type=std_logic lab=x1}
N 980 0 960 0 {lab=B}
C {devices/lab_pin.sym} 960 0 0 0 {name=l23 sig_type=std_logic lab=B}
N 1020 0 1060 0 {lab=VPB}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPA15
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
N 1220 -30 1220 -50 {lab=A}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l25 sig_type=std_logic lab=A}
N 1220 30 1220 50 {lab=x1}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l26 sig_type=std_logic lab=x1}
N 1180 0 1160 0 {lab=B}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l27 sig_type=std_logic lab=B}
N 1220 0 1260 0 {lab=VPB}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPA16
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
N 1420 -30 1420 -50 {lab=A}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l29 sig_type=std_logic lab=A}
N 1420 30 1420 50 {lab=x1}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l30 sig_type=std_logic lab=x1}
N 1380 0 1360 0 {lab=B}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l31 sig_type=std_logic lab=B}
N 1420 0 1460 0 {lab=VPB}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPA17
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
N 20 270 20 250 {lab=A}
C {devices/lab_pin.sym} 20 250 0 0 {name=l33 sig_type=std_logic lab=A}
N 20 330 20 350 {lab=x1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l34 sig_type=std_logic lab=x1}
N -20 300 -40 300 {lab=B}
C {devices/lab_pin.sym} -40 300 0 0 {name=l35 sig_type=std_logic lab=B}
N 20 300 60 300 {lab=VPB}
C {devices/lab_pin.sym} 60 300 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPA18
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
N 220 270 220 250 {lab=A}
C {devices/lab_pin.sym} 220 250 0 0 {name=l37 sig_type=std_logic lab=A}
N 220 330 220 350 {lab=x1}
C {devices/lab_pin.sym} 220 350 0 0 {name=l38 sig_type=std_logic lab=x1}
N 180 300 160 300 {lab=B}
C {devices/lab_pin.sym} 160 300 0 0 {name=l39 sig_type=std_logic lab=B}
N 220 300 260 300 {lab=VPB}
C {devices/lab_pin.sym} 260 300 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPA19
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
N 420 270 420 250 {lab=A}
C {devices/lab_pin.sym} 420 250 0 0 {name=l41 sig_type=std_logic lab=A}
N 420 330 420 350 {lab=x1}
C {devices/lab_pin.sym} 420 350 0 0 {name=l42 sig_type=std_logic lab=x1}
N 380 300 360 300 {lab=B}
C {devices/lab_pin.sym} 360 300 0 0 {name=l43 sig_type=std_logic lab=B}
N 420 300 460 300 {lab=VPB}
C {devices/lab_pin.sym} 460 300 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPA110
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
N 620 270 620 250 {lab=A}
C {devices/lab_pin.sym} 620 250 0 0 {name=l45 sig_type=std_logic lab=A}
N 620 330 620 350 {lab=x1}
C {devices/lab_pin.sym} 620 350 0 0 {name=l46 sig_type=std_logic lab=x1}
N 580 300 560 300 {lab=B}
C {devices/lab_pin.sym} 560 300 0 0 {name=l47 sig_type=std_logic lab=B}
N 620 300 660 300 {lab=VPB}
C {devices/lab_pin.sym} 660 300 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPA111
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
N 820 270 820 250 {lab=A}
C {devices/lab_pin.sym} 820 250 0 0 {name=l49 sig_type=std_logic lab=A}
N 820 330 820 350 {lab=x1}
C {devices/lab_pin.sym} 820 350 0 0 {name=l50 sig_type=std_logic lab=x1}
N 780 300 760 300 {lab=B}
C {devices/lab_pin.sym} 760 300 0 0 {name=l51 sig_type=std_logic lab=B}
N 820 300 860 300 {lab=VPB}
C {devices/lab_pin.sym} 860 300 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MPA112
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
N 1020 270 1020 250 {lab=A}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l53 sig_type=std_logic lab=A}
N 1020 330 1020 350 {lab=x1}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l54 sig_type=std_logic lab=x1}
N 980 300 960 300 {lab=B}
C {devices/lab_pin.sym} 960 300 0 0 {name=l55 sig_type=std_logic lab=B}
N 1020 300 1060 300 {lab=VPB}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l56 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPP10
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
N 1220 270 1220 250 {lab=B}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l57 sig_type=std_logic lab=B}
N 1220 330 1220 350 {lab=x1}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l58 sig_type=std_logic lab=x1}
N 1180 300 1160 300 {lab=A}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l59 sig_type=std_logic lab=A}
N 1220 300 1260 300 {lab=VPB}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MPP11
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
N 1420 270 1420 250 {lab=B}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l61 sig_type=std_logic lab=B}
N 1420 330 1420 350 {lab=x1}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l62 sig_type=std_logic lab=x1}
N 1380 300 1360 300 {lab=A}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l63 sig_type=std_logic lab=A}
N 1420 300 1460 300 {lab=VPB}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPP12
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
N 20 570 20 550 {lab=B}
C {devices/lab_pin.sym} 20 550 0 0 {name=l65 sig_type=std_logic lab=B}
N 20 630 20 650 {lab=x1}
C {devices/lab_pin.sym} 20 650 0 0 {name=l66 sig_type=std_logic lab=x1}
N -20 600 -40 600 {lab=A}
C {devices/lab_pin.sym} -40 600 0 0 {name=l67 sig_type=std_logic lab=A}
N 20 600 60 600 {lab=VPB}
C {devices/lab_pin.sym} 60 600 0 1 {name=l68 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MN2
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
N 220 570 220 550 {lab=SUM}
C {devices/lab_pin.sym} 220 550 0 0 {name=l69 sig_type=std_logic lab=SUM}
N 220 630 220 650 {lab=VGND}
C {devices/lab_pin.sym} 220 650 0 0 {name=l70 sig_type=std_logic lab=VGND}
N 180 600 160 600 {lab=x1}
C {devices/lab_pin.sym} 160 600 0 0 {name=l71 sig_type=std_logic lab=x1}
N 220 600 260 600 {lab=VNB}
C {devices/lab_pin.sym} 260 600 0 1 {name=l72 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPA20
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
N 420 570 420 550 {lab=CIN}
C {devices/lab_pin.sym} 420 550 0 0 {name=l73 sig_type=std_logic lab=CIN}
N 420 630 420 650 {lab=SUM}
C {devices/lab_pin.sym} 420 650 0 0 {name=l74 sig_type=std_logic lab=SUM}
N 380 600 360 600 {lab=x1}
C {devices/lab_pin.sym} 360 600 0 0 {name=l75 sig_type=std_logic lab=x1}
N 420 600 460 600 {lab=VPB}
C {devices/lab_pin.sym} 460 600 0 1 {name=l76 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPA21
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
N 620 570 620 550 {lab=CIN}
C {devices/lab_pin.sym} 620 550 0 0 {name=l77 sig_type=std_logic lab=CIN}
N 620 630 620 650 {lab=SUM}
C {devices/lab_pin.sym} 620 650 0 0 {name=l78 sig_type=std_logic lab=SUM}
N 580 600 560 600 {lab=x1}
C {devices/lab_pin.sym} 560 600 0 0 {name=l79 sig_type=std_logic lab=x1}
N 620 600 660 600 {lab=VPB}
C {devices/lab_pin.sym} 660 600 0 1 {name=l80 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPA22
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
N 820 570 820 550 {lab=CIN}
C {devices/lab_pin.sym} 820 550 0 0 {name=l81 sig_type=std_logic lab=CIN}
N 820 630 820 650 {lab=SUM}
C {devices/lab_pin.sym} 820 650 0 0 {name=l82 sig_type=std_logic lab=SUM}
N 780 600 760 600 {lab=x1}
C {devices/lab_pin.sym} 760 600 0 0 {name=l83 sig_type=std_logic lab=x1}
N 820 600 860 600 {lab=VPB}
C {devices/lab_pin.sym} 860 600 0 1 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPP20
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
N 1020 570 1020 550 {lab=x1}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l85 sig_type=std_logic lab=x1}
N 1020 630 1020 650 {lab=SUM}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l86 sig_type=std_logic lab=SUM}
N 980 600 960 600 {lab=CIN}
C {devices/lab_pin.sym} 960 600 0 0 {name=l87 sig_type=std_logic lab=CIN}
N 1020 600 1060 600 {lab=VPB}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l88 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPP21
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
N 1220 570 1220 550 {lab=x1}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l89 sig_type=std_logic lab=x1}
N 1220 630 1220 650 {lab=SUM}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l90 sig_type=std_logic lab=SUM}
N 1180 600 1160 600 {lab=CIN}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l91 sig_type=std_logic lab=CIN}
N 1220 600 1260 600 {lab=VPB}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPP22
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
N 1420 570 1420 550 {lab=x1}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l93 sig_type=std_logic lab=x1}
N 1420 630 1420 650 {lab=SUM}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l94 sig_type=std_logic lab=SUM}
N 1380 600 1360 600 {lab=CIN}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l95 sig_type=std_logic lab=CIN}
N 1420 600 1460 600 {lab=VPB}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l96 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MCP0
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
N 20 870 20 850 {lab=A}
C {devices/lab_pin.sym} 20 850 0 0 {name=l97 sig_type=std_logic lab=A}
N 20 930 20 950 {lab=COUT}
C {devices/lab_pin.sym} 20 950 0 0 {name=l98 sig_type=std_logic lab=COUT}
N -20 900 -40 900 {lab=x1}
C {devices/lab_pin.sym} -40 900 0 0 {name=l99 sig_type=std_logic lab=x1}
N 20 900 60 900 {lab=VPB}
C {devices/lab_pin.sym} 60 900 0 1 {name=l100 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MCP1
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
N 220 870 220 850 {lab=A}
C {devices/lab_pin.sym} 220 850 0 0 {name=l101 sig_type=std_logic lab=A}
N 220 930 220 950 {lab=COUT}
C {devices/lab_pin.sym} 220 950 0 0 {name=l102 sig_type=std_logic lab=COUT}
N 180 900 160 900 {lab=x1}
C {devices/lab_pin.sym} 160 900 0 0 {name=l103 sig_type=std_logic lab=x1}
N 220 900 260 900 {lab=VPB}
C {devices/lab_pin.sym} 260 900 0 1 {name=l104 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MCP2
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
N 420 870 420 850 {lab=A}
C {devices/lab_pin.sym} 420 850 0 0 {name=l105 sig_type=std_logic lab=A}
N 420 930 420 950 {lab=COUT}
C {devices/lab_pin.sym} 420 950 0 0 {name=l106 sig_type=std_logic lab=COUT}
N 380 900 360 900 {lab=x1}
C {devices/lab_pin.sym} 360 900 0 0 {name=l107 sig_type=std_logic lab=x1}
N 420 900 460 900 {lab=VPB}
C {devices/lab_pin.sym} 460 900 0 1 {name=l108 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MCP3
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
N 620 870 620 850 {lab=A}
C {devices/lab_pin.sym} 620 850 0 0 {name=l109 sig_type=std_logic lab=A}
N 620 930 620 950 {lab=COUT}
C {devices/lab_pin.sym} 620 950 0 0 {name=l110 sig_type=std_logic lab=COUT}
N 580 900 560 900 {lab=x1}
C {devices/lab_pin.sym} 560 900 0 0 {name=l111 sig_type=std_logic lab=x1}
N 620 900 660 900 {lab=VPB}
C {devices/lab_pin.sym} 660 900 0 1 {name=l112 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MCP4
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
N 820 870 820 850 {lab=A}
C {devices/lab_pin.sym} 820 850 0 0 {name=l113 sig_type=std_logic lab=A}
N 820 930 820 950 {lab=COUT}
C {devices/lab_pin.sym} 820 950 0 0 {name=l114 sig_type=std_logic lab=COUT}
N 780 900 760 900 {lab=x1}
C {devices/lab_pin.sym} 760 900 0 0 {name=l115 sig_type=std_logic lab=x1}
N 820 900 860 900 {lab=VPB}
C {devices/lab_pin.sym} 860 900 0 1 {name=l116 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MCP5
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
N 1020 870 1020 850 {lab=A}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l117 sig_type=std_logic lab=A}
N 1020 930 1020 950 {lab=COUT}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l118 sig_type=std_logic lab=COUT}
N 980 900 960 900 {lab=x1}
C {devices/lab_pin.sym} 960 900 0 0 {name=l119 sig_type=std_logic lab=x1}
N 1020 900 1060 900 {lab=VPB}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l120 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MCP6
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
N 1220 870 1220 850 {lab=A}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l121 sig_type=std_logic lab=A}
N 1220 930 1220 950 {lab=COUT}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l122 sig_type=std_logic lab=COUT}
N 1180 900 1160 900 {lab=x1}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l123 sig_type=std_logic lab=x1}
N 1220 900 1260 900 {lab=VPB}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l124 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MCP7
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
N 1420 870 1420 850 {lab=A}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l125 sig_type=std_logic lab=A}
N 1420 930 1420 950 {lab=COUT}
C {devices/lab_pin.sym} 1420 950 0 0 {name=l126 sig_type=std_logic lab=COUT}
N 1380 900 1360 900 {lab=x1}
C {devices/lab_pin.sym} 1360 900 0 0 {name=l127 sig_type=std_logic lab=x1}
N 1420 900 1460 900 {lab=VPB}
C {devices/lab_pin.sym} 1460 900 0 1 {name=l128 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MCN0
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
N 20 1170 20 1150 {lab=COUT}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l129 sig_type=std_logic lab=COUT}
N 20 1230 20 1250 {lab=CIN}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l130 sig_type=std_logic lab=CIN}
N -20 1200 -40 1200 {lab=x1}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l131 sig_type=std_logic lab=x1}
N 20 1200 60 1200 {lab=VNB}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l132 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 0 {name=MCN1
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
N 220 1170 220 1150 {lab=COUT}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l133 sig_type=std_logic lab=COUT}
N 220 1230 220 1250 {lab=CIN}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l134 sig_type=std_logic lab=CIN}
N 180 1200 160 1200 {lab=x1}
C {devices/lab_pin.sym} 160 1200 0 0 {name=l135 sig_type=std_logic lab=x1}
N 220 1200 260 1200 {lab=VNB}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l136 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MCN2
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
N 420 1170 420 1150 {lab=COUT}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l137 sig_type=std_logic lab=COUT}
N 420 1230 420 1250 {lab=CIN}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l138 sig_type=std_logic lab=CIN}
N 380 1200 360 1200 {lab=x1}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l139 sig_type=std_logic lab=x1}
N 420 1200 460 1200 {lab=VNB}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l140 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=MCN3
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
N 620 1170 620 1150 {lab=COUT}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l141 sig_type=std_logic lab=COUT}
N 620 1230 620 1250 {lab=CIN}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l142 sig_type=std_logic lab=CIN}
N 580 1200 560 1200 {lab=x1}
C {devices/lab_pin.sym} 560 1200 0 0 {name=l143 sig_type=std_logic lab=x1}
N 620 1200 660 1200 {lab=VNB}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l144 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MCN4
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
N 820 1170 820 1150 {lab=COUT}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l145 sig_type=std_logic lab=COUT}
N 820 1230 820 1250 {lab=CIN}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l146 sig_type=std_logic lab=CIN}
N 780 1200 760 1200 {lab=x1}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l147 sig_type=std_logic lab=x1}
N 820 1200 860 1200 {lab=VNB}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l148 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=MCN5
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
N 1020 1170 1020 1150 {lab=COUT}
C {devices/lab_pin.sym} 1020 1150 0 0 {name=l149 sig_type=std_logic lab=COUT}
N 1020 1230 1020 1250 {lab=CIN}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l150 sig_type=std_logic lab=CIN}
N 980 1200 960 1200 {lab=x1}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l151 sig_type=std_logic lab=x1}
N 1020 1200 1060 1200 {lab=VNB}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l152 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MCN6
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
N 1220 1170 1220 1150 {lab=COUT}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l153 sig_type=std_logic lab=COUT}
N 1220 1230 1220 1250 {lab=CIN}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l154 sig_type=std_logic lab=CIN}
N 1180 1200 1160 1200 {lab=x1}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l155 sig_type=std_logic lab=x1}
N 1220 1200 1260 1200 {lab=VNB}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l156 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MCN7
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
N 1420 1170 1420 1150 {lab=COUT}
C {devices/lab_pin.sym} 1420 1150 0 0 {name=l157 sig_type=std_logic lab=COUT}
N 1420 1230 1420 1250 {lab=CIN}
C {devices/lab_pin.sym} 1420 1250 0 0 {name=l158 sig_type=std_logic lab=CIN}
N 1380 1200 1360 1200 {lab=x1}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l159 sig_type=std_logic lab=x1}
N 1420 1200 1460 1200 {lab=VNB}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l160 sig_type=std_logic lab=VNB}
