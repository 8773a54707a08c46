v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=B_N}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=CIN}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=CIN_N}
C {devices/opin.sym} -100 -300 0 0 {name=p6 lab=SUM}
C {devices/opin.sym} -100 -280 0 0 {name=p7 lab=COUT}
C {devices/iopin.sym} -100 -260 0 0 {name=p8 lab=VPWR}
C {devices/iopin.sym} -100 -240 0 0 {name=p9 lab=VGND}
C {devices/iopin.sym} -100 -220 0 0 {name=p10 lab=VPB}
C {devices/iopin.sym} -100 -200 0 0 {name=p11 lab=VNB}
T {fa_ptl6 per the reference's eq. (5): x = A ? B_N : B, SUM = x ? CIN_N : CIN, COUT = x ? CIN : A; each mux an nfet (W=0.42, passes when its gate is high) and a pfet (W=0.8, passes when low). B_N, CIN_N: complements supplied by the datapath. Pfet bodies on VPWR.} -200 -760 0 0 0.25 0.25 {}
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
N 20 -30 20 -50 {lab=x}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=x}
N 20 30 20 50 {lab=B_N}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=B_N}
N -20 0 -40 0 {lab=A}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=A}
N 20 0 60 0 {lab=VNB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2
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
N 220 -30 220 -50 {lab=B}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l5 sig_type=std_logic lab=B}
N 220 30 220 50 {lab=x}
C {devices/lab_pin.sym} 220 50 0 0 {name=l6 sig_type=std_logic lab=x}
N 180 0 160 0 {lab=A}
C {devices/lab_pin.sym} 160 0 0 0 {name=l7 sig_type=std_logic lab=A}
N 220 0 260 0 {lab=VPB}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -50 0 0 {name=l9 sig_type=std_logic lab=SUM}
N 420 30 420 50 {lab=CIN_N}
C {devices/lab_pin.sym} 420 50 0 0 {name=l10 sig_type=std_logic lab=CIN_N}
N 380 0 360 0 {lab=x}
C {devices/lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=x}
N 420 0 460 0 {lab=VNB}
C {devices/lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=VNB}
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
N 620 -30 620 -50 {lab=CIN}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l13 sig_type=std_logic lab=CIN}
N 620 30 620 50 {lab=SUM}
C {devices/lab_pin.sym} 620 50 0 0 {name=l14 sig_type=std_logic lab=SUM}
N 580 0 560 0 {lab=x}
C {devices/lab_pin.sym} 560 0 0 0 {name=l15 sig_type=std_logic lab=x}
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
N 820 -30 820 -50 {lab=COUT}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l17 sig_type=std_logic lab=COUT}
N 820 30 820 50 {lab=CIN}
C {devices/lab_pin.sym} 820 50 0 0 {name=l18 sig_type=std_logic lab=CIN}
N 780 0 760 0 {lab=x}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=x}
N 820 0 860 0 {lab=VNB}
C {devices/lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M6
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
N 1020 30 1020 50 {lab=COUT}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l22 sig_type=std_logic lab=COUT}
N 980 0 960 0 {lab=x}
C {devices/lab_pin.sym} 960 0 0 0 {name=l23 sig_type=std_logic lab=x}
N 1020 0 1060 0 {lab=VPB}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l24 sig_type=std_logic lab=VPB}
