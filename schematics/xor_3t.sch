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
T {xor_3t, 0.5 V sizing (sizing bench, reports/sizing.md): inverter on B supplied by A: nfet W=0.42 to VGND, A-passing pfet nine fingers of W=0.8 (the model is binned by finger width: separate 0.8 um fingers pass a 0 lower than one wide device); pass pfet gate A between B and X, three fingers of W=0.8. Reduced swing: restored by schmitt_buf_hl. Pfet bodies on VPWR.} -200 -760 0 0 0.25 0.25 {}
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
N 20 -30 20 -50 {lab=X}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=X}
N 20 30 20 50 {lab=VGND}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=VGND}
N -20 0 -40 0 {lab=B}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=B}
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
N 220 -30 220 -50 {lab=A}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l5 sig_type=std_logic lab=A}
N 220 30 220 50 {lab=X}
C {devices/lab_pin.sym} 220 50 0 0 {name=l6 sig_type=std_logic lab=X}
N 180 0 160 0 {lab=B}
C {devices/lab_pin.sym} 160 0 0 0 {name=l7 sig_type=std_logic lab=B}
N 220 0 260 0 {lab=VPB}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VPB}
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
N 420 -30 420 -50 {lab=A}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l9 sig_type=std_logic lab=A}
N 420 30 420 50 {lab=X}
C {devices/lab_pin.sym} 420 50 0 0 {name=l10 sig_type=std_logic lab=X}
N 380 0 360 0 {lab=B}
C {devices/lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=B}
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
N 620 -30 620 -50 {lab=A}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l13 sig_type=std_logic lab=A}
N 620 30 620 50 {lab=X}
C {devices/lab_pin.sym} 620 50 0 0 {name=l14 sig_type=std_logic lab=X}
N 580 0 560 0 {lab=B}
C {devices/lab_pin.sym} 560 0 0 0 {name=l15 sig_type=std_logic lab=B}
N 620 0 660 0 {lab=VPB}
C {devices/lab_pin.sym} 660 0 0 1 {name=l16 sig_type=std_logic lab=VPB}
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
N 820 -30 820 -50 {lab=A}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l17 sig_type=std_logic lab=A}
N 820 30 820 50 {lab=X}
C {devices/lab_pin.sym} 820 50 0 0 {name=l18 sig_type=std_logic lab=X}
N 780 0 760 0 {lab=B}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=B}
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
N 1020 -30 1020 -50 {lab=A}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l21 sig_type=std_logic lab=A}
N 1020 30 1020 50 {lab=X}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l22 sig_type=std_logic lab=X}
N 980 0 960 0 {lab=B}
C {devices/lab_pin.sym} 960 0 0 0 {name=l23 sig_type=std_logic lab=B}
N 1020 0 1060 0 {lab=VPB}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7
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
N 1220 30 1220 50 {lab=X}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l26 sig_type=std_logic lab=X}
N 1180 0 1160 0 {lab=B}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l27 sig_type=std_logic lab=B}
N 1220 0 1260 0 {lab=VPB}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M8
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
N 1420 30 1420 50 {lab=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l30 sig_type=std_logic lab=X}
N 1380 0 1360 0 {lab=B}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l31 sig_type=std_logic lab=B}
N 1420 0 1460 0 {lab=VPB}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M9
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
N 20 330 20 350 {lab=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l34 sig_type=std_logic lab=X}
N -20 300 -40 300 {lab=B}
C {devices/lab_pin.sym} -40 300 0 0 {name=l35 sig_type=std_logic lab=B}
N 20 300 60 300 {lab=VPB}
C {devices/lab_pin.sym} 60 300 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M10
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
N 220 330 220 350 {lab=X}
C {devices/lab_pin.sym} 220 350 0 0 {name=l38 sig_type=std_logic lab=X}
N 180 300 160 300 {lab=B}
C {devices/lab_pin.sym} 160 300 0 0 {name=l39 sig_type=std_logic lab=B}
N 220 300 260 300 {lab=VPB}
C {devices/lab_pin.sym} 260 300 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M11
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
N 420 270 420 250 {lab=X}
C {devices/lab_pin.sym} 420 250 0 0 {name=l41 sig_type=std_logic lab=X}
N 420 330 420 350 {lab=B}
C {devices/lab_pin.sym} 420 350 0 0 {name=l42 sig_type=std_logic lab=B}
N 380 300 360 300 {lab=A}
C {devices/lab_pin.sym} 360 300 0 0 {name=l43 sig_type=std_logic lab=A}
N 420 300 460 300 {lab=VPB}
C {devices/lab_pin.sym} 460 300 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M12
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
N 620 270 620 250 {lab=B}
C {devices/lab_pin.sym} 620 250 0 0 {name=l45 sig_type=std_logic lab=B}
N 620 330 620 350 {lab=X}
C {devices/lab_pin.sym} 620 350 0 0 {name=l46 sig_type=std_logic lab=X}
N 580 300 560 300 {lab=A}
C {devices/lab_pin.sym} 560 300 0 0 {name=l47 sig_type=std_logic lab=A}
N 620 300 660 300 {lab=VPB}
C {devices/lab_pin.sym} 660 300 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M13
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
N 820 270 820 250 {lab=X}
C {devices/lab_pin.sym} 820 250 0 0 {name=l49 sig_type=std_logic lab=X}
N 820 330 820 350 {lab=B}
C {devices/lab_pin.sym} 820 350 0 0 {name=l50 sig_type=std_logic lab=B}
N 780 300 760 300 {lab=A}
C {devices/lab_pin.sym} 760 300 0 0 {name=l51 sig_type=std_logic lab=A}
N 820 300 860 300 {lab=VPB}
C {devices/lab_pin.sym} 860 300 0 1 {name=l52 sig_type=std_logic lab=VPB}
