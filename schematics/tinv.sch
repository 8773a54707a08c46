v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -100 -360 0 0 {name=p3 lab=Z}
C {devices/iopin.sym} -100 -340 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} -100 -320 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} -100 -300 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -100 -280 0 0 {name=p7 lab=VNB}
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
N 20 -170 20 -150 {lab=EN_B}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l2 sig_type=std_logic lab=EN_B}
N -20 -200 -40 -200 {lab=EN}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=EN}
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
N 20 -30 20 -50 {lab=EN_B}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l5 sig_type=std_logic lab=EN_B}
N 20 30 20 50 {lab=VGND}
C {devices/lab_pin.sym} 20 50 0 0 {name=l6 sig_type=std_logic lab=VGND}
N -20 0 -40 0 {lab=EN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=EN}
N 20 0 60 0 {lab=VNB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=M3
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
N 220 -370 220 -390 {lab=VPWR}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l9 sig_type=std_logic lab=VPWR}
N 220 -310 220 -290 {lab=p1}
C {devices/lab_pin.sym} 220 -290 0 0 {name=l10 sig_type=std_logic lab=p1}
N 180 -340 160 -340 {lab=EN_B}
C {devices/lab_pin.sym} 160 -340 0 0 {name=l11 sig_type=std_logic lab=EN_B}
N 220 -340 260 -340 {lab=VPB}
C {devices/lab_pin.sym} 260 -340 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M4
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
N 220 -230 220 -250 {lab=p1}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l13 sig_type=std_logic lab=p1}
N 220 -170 220 -150 {lab=Z}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l14 sig_type=std_logic lab=Z}
N 180 -200 160 -200 {lab=A}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l15 sig_type=std_logic lab=A}
N 220 -200 260 -200 {lab=VPB}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M5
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
N 220 -30 220 -50 {lab=Z}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l17 sig_type=std_logic lab=Z}
N 220 30 220 50 {lab=n1}
C {devices/lab_pin.sym} 220 50 0 0 {name=l18 sig_type=std_logic lab=n1}
N 180 0 160 0 {lab=A}
C {devices/lab_pin.sym} 160 0 0 0 {name=l19 sig_type=std_logic lab=A}
N 220 0 260 0 {lab=VNB}
C {devices/lab_pin.sym} 260 0 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 140 0 0 {name=M6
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
N 220 110 220 90 {lab=n1}
C {devices/lab_pin.sym} 220 90 0 0 {name=l21 sig_type=std_logic lab=n1}
N 220 170 220 190 {lab=VGND}
C {devices/lab_pin.sym} 220 190 0 0 {name=l22 sig_type=std_logic lab=VGND}
N 180 140 160 140 {lab=EN}
C {devices/lab_pin.sym} 160 140 0 0 {name=l23 sig_type=std_logic lab=EN}
N 220 140 260 140 {lab=VNB}
C {devices/lab_pin.sym} 260 140 0 1 {name=l24 sig_type=std_logic lab=VNB}
