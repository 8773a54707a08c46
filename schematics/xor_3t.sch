v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=B}
C {devices/opin.sym} -100 -360 0 0 {name=p3 lab=X}
C {devices/iopin.sym} -100 -340 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} -100 -320 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} -100 -300 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -100 -280 0 0 {name=p7 lab=VNB}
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
N 20 30 20 50 {lab=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=X}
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
N 220 -170 220 -150 {lab=X}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l6 sig_type=std_logic lab=X}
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
N 420 -230 420 -250 {lab=X}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l9 sig_type=std_logic lab=X}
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
N 620 -170 620 -150 {lab=X}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l14 sig_type=std_logic lab=X}
N 580 -200 560 -200 {lab=A}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l15 sig_type=std_logic lab=A}
N 620 -200 660 -200 {lab=VPB}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M5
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
N 820 -230 820 -250 {lab=X}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l17 sig_type=std_logic lab=X}
N 820 -170 820 -150 {lab=B}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l18 sig_type=std_logic lab=B}
N 780 -200 760 -200 {lab=A}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l19 sig_type=std_logic lab=A}
N 820 -200 860 -200 {lab=VPB}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l20 sig_type=std_logic lab=VPB}
