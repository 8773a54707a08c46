v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=GATE}
C {devices/opin.sym} -100 -360 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -100 -340 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} -100 -320 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} -100 -300 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -100 -280 0 0 {name=p7 lab=VNB}
T {dlxtp_1: positive transparent latch, clocked-inverter (C2MOS) style. GATE=1: the input C2MOS drives q_n = !D and Q = !q_n follows D. GATE=0: the input stage is off and the feedback C2MOS (from Q) holds q_n. nfets W=0.42, pfets W=0.8, L=0.15.} -200 -760 0 0 0.25 0.25 {}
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
N 20 -30 20 -50 {lab=gate_n}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=gate_n}
N 20 30 20 50 {lab=VGND}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=VGND}
N -20 0 -40 0 {lab=GATE}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=GATE}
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
N 220 -30 220 -50 {lab=VPWR}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l5 sig_type=std_logic lab=VPWR}
N 220 30 220 50 {lab=gate_n}
C {devices/lab_pin.sym} 220 50 0 0 {name=l6 sig_type=std_logic lab=gate_n}
N 180 0 160 0 {lab=GATE}
C {devices/lab_pin.sym} 160 0 0 0 {name=l7 sig_type=std_logic lab=GATE}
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
N 420 -30 420 -50 {lab=x1}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l9 sig_type=std_logic lab=x1}
N 420 30 420 50 {lab=VGND}
C {devices/lab_pin.sym} 420 50 0 0 {name=l10 sig_type=std_logic lab=VGND}
N 380 0 360 0 {lab=GATE}
C {devices/lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=GATE}
N 420 0 460 0 {lab=VNB}
C {devices/lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M4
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
N 620 -30 620 -50 {lab=q_n}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l13 sig_type=std_logic lab=q_n}
N 620 30 620 50 {lab=x1}
C {devices/lab_pin.sym} 620 50 0 0 {name=l14 sig_type=std_logic lab=x1}
N 580 0 560 0 {lab=D}
C {devices/lab_pin.sym} 560 0 0 0 {name=l15 sig_type=std_logic lab=D}
N 620 0 660 0 {lab=VNB}
C {devices/lab_pin.sym} 660 0 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5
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
N 820 -30 820 -50 {lab=VPWR}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l17 sig_type=std_logic lab=VPWR}
N 820 30 820 50 {lab=y1}
C {devices/lab_pin.sym} 820 50 0 0 {name=l18 sig_type=std_logic lab=y1}
N 780 0 760 0 {lab=D}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=D}
N 820 0 860 0 {lab=VPB}
C {devices/lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=VPB}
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
N 1020 -30 1020 -50 {lab=y1}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l21 sig_type=std_logic lab=y1}
N 1020 30 1020 50 {lab=q_n}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l22 sig_type=std_logic lab=q_n}
N 980 0 960 0 {lab=gate_n}
C {devices/lab_pin.sym} 960 0 0 0 {name=l23 sig_type=std_logic lab=gate_n}
N 1020 0 1060 0 {lab=VPB}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M7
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
N 20 220 20 200 {lab=x2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l25 sig_type=std_logic lab=x2}
N 20 280 20 300 {lab=VGND}
C {devices/lab_pin.sym} 20 300 0 0 {name=l26 sig_type=std_logic lab=VGND}
N -20 250 -40 250 {lab=Q}
C {devices/lab_pin.sym} -40 250 0 0 {name=l27 sig_type=std_logic lab=Q}
N 20 250 60 250 {lab=VNB}
C {devices/lab_pin.sym} 60 250 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 250 0 0 {name=M8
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
N 220 220 220 200 {lab=q_n}
C {devices/lab_pin.sym} 220 200 0 0 {name=l29 sig_type=std_logic lab=q_n}
N 220 280 220 300 {lab=x2}
C {devices/lab_pin.sym} 220 300 0 0 {name=l30 sig_type=std_logic lab=x2}
N 180 250 160 250 {lab=gate_n}
C {devices/lab_pin.sym} 160 250 0 0 {name=l31 sig_type=std_logic lab=gate_n}
N 220 250 260 250 {lab=VNB}
C {devices/lab_pin.sym} 260 250 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=M9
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
N 420 220 420 200 {lab=VPWR}
C {devices/lab_pin.sym} 420 200 0 0 {name=l33 sig_type=std_logic lab=VPWR}
N 420 280 420 300 {lab=y2}
C {devices/lab_pin.sym} 420 300 0 0 {name=l34 sig_type=std_logic lab=y2}
N 380 250 360 250 {lab=GATE}
C {devices/lab_pin.sym} 360 250 0 0 {name=l35 sig_type=std_logic lab=GATE}
N 420 250 460 250 {lab=VPB}
C {devices/lab_pin.sym} 460 250 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M10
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
N 620 220 620 200 {lab=y2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l37 sig_type=std_logic lab=y2}
N 620 280 620 300 {lab=q_n}
C {devices/lab_pin.sym} 620 300 0 0 {name=l38 sig_type=std_logic lab=q_n}
N 580 250 560 250 {lab=Q}
C {devices/lab_pin.sym} 560 250 0 0 {name=l39 sig_type=std_logic lab=Q}
N 620 250 660 250 {lab=VPB}
C {devices/lab_pin.sym} 660 250 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M11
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
N 820 220 820 200 {lab=Q}
C {devices/lab_pin.sym} 820 200 0 0 {name=l41 sig_type=std_logic lab=Q}
N 820 280 820 300 {lab=VGND}
C {devices/lab_pin.sym} 820 300 0 0 {name=l42 sig_type=std_logic lab=VGND}
N 780 250 760 250 {lab=q_n}
C {devices/lab_pin.sym} 760 250 0 0 {name=l43 sig_type=std_logic lab=q_n}
N 820 250 860 250 {lab=VNB}
C {devices/lab_pin.sym} 860 250 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M12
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
N 1020 220 1020 200 {lab=VPWR}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l45 sig_type=std_logic lab=VPWR}
N 1020 280 1020 300 {lab=Q}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l46 sig_type=std_logic lab=Q}
N 980 250 960 250 {lab=q_n}
C {devices/lab_pin.sym} 960 250 0 0 {name=l47 sig_type=std_logic lab=q_n}
N 1020 250 1060 250 {lab=VPB}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l48 sig_type=std_logic lab=VPB}
