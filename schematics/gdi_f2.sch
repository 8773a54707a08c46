v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=G}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=N}
C {devices/opin.sym} -100 -360 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -100 -340 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} -100 -320 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} -100 -300 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -100 -280 0 0 {name=p7 lab=VNB}
T {0.5 V sizing: nfet_01v8_lvt W=0.42, pfet_01v8 W=0.8 per device. Reduced-swing cell: weak levels are restored downstream by schmitt_buf. GDI/pass pfet bodies tie to VPWR (single n-well); the P-input island option is measured in reports/swing.md.} -200 -760 0 0 0.25 0.25 {}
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
N 20 -170 20 -150 {lab=Y}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l2 sig_type=std_logic lab=Y}
N -20 -200 -40 -200 {lab=G}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=G}
N 20 -200 60 -200 {lab=VPB}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l4 sig_type=std_logic lab=VPB}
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
N 220 -30 220 -50 {lab=N}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l5 sig_type=std_logic lab=N}
N 220 30 220 50 {lab=Y}
C {devices/lab_pin.sym} 220 50 0 0 {name=l6 sig_type=std_logic lab=Y}
N 180 0 160 0 {lab=G}
C {devices/lab_pin.sym} 160 0 0 0 {name=l7 sig_type=std_logic lab=G}
N 220 0 260 0 {lab=VNB}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VNB}
