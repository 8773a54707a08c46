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
T {fa_tgh25: fa_tgh21 with its carry restored (25T). n1 = NOR(A,B), x = AOI21(A.B, n1) = A^B, xn = !x; SUM = x ? !CIN (inverter of CIN powered by x/xn) : CIN (TG); mux node co = x ? CIN (TG) : pulled down by n1, up by !x.!n1; cb = !co, COUT = !cb (two inverters: the ripple carry is inverter-driven). All devices W=0.42 L=0.15.} -200 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
N 20 -370 20 -390 {lab=m0}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l1 sig_type=std_logic lab=m0}
N 20 -310 20 -290 {lab=n1}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l2 sig_type=std_logic lab=n1}
N -20 -340 -40 -340 {lab=B}
C {devices/lab_pin.sym} -40 -340 0 0 {name=l3 sig_type=std_logic lab=B}
N 20 -340 60 -340 {lab=VPB}
C {devices/lab_pin.sym} 60 -340 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=M2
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
model=pfet_01v8
spiceprefix=X
}
N 220 -370 220 -390 {lab=VPWR}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l5 sig_type=std_logic lab=VPWR}
N 220 -310 220 -290 {lab=m0}
C {devices/lab_pin.sym} 220 -290 0 0 {name=l6 sig_type=std_logic lab=m0}
N 180 -340 160 -340 {lab=A}
C {devices/lab_pin.sym} 160 -340 0 0 {name=l7 sig_type=std_logic lab=A}
N 220 -340 260 -340 {lab=VPB}
C {devices/lab_pin.sym} 260 -340 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -340 0 0 {name=M3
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
N 420 -370 420 -390 {lab=n1}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l9 sig_type=std_logic lab=n1}
N 420 -310 420 -290 {lab=VGND}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l10 sig_type=std_logic lab=VGND}
N 380 -340 360 -340 {lab=B}
C {devices/lab_pin.sym} 360 -340 0 0 {name=l11 sig_type=std_logic lab=B}
N 420 -340 460 -340 {lab=VNB}
C {devices/lab_pin.sym} 460 -340 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -340 0 0 {name=M4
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
N 620 -370 620 -390 {lab=n1}
C {devices/lab_pin.sym} 620 -390 0 0 {name=l13 sig_type=std_logic lab=n1}
N 620 -310 620 -290 {lab=VGND}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l14 sig_type=std_logic lab=VGND}
N 580 -340 560 -340 {lab=A}
C {devices/lab_pin.sym} 560 -340 0 0 {name=l15 sig_type=std_logic lab=A}
N 620 -340 660 -340 {lab=VNB}
C {devices/lab_pin.sym} 660 -340 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -340 0 0 {name=M5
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
N 820 -370 820 -390 {lab=x}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l17 sig_type=std_logic lab=x}
N 820 -310 820 -290 {lab=VGND}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l18 sig_type=std_logic lab=VGND}
N 780 -340 760 -340 {lab=n1}
C {devices/lab_pin.sym} 760 -340 0 0 {name=l19 sig_type=std_logic lab=n1}
N 820 -340 860 -340 {lab=VNB}
C {devices/lab_pin.sym} 860 -340 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -340 0 0 {name=M6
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
N 1020 -370 1020 -390 {lab=x}
C {devices/lab_pin.sym} 1020 -390 0 0 {name=l21 sig_type=std_logic lab=x}
N 1020 -310 1020 -290 {lab=mx}
C {devices/lab_pin.sym} 1020 -290 0 0 {name=l22 sig_type=std_logic lab=mx}
N 980 -340 960 -340 {lab=A}
C {devices/lab_pin.sym} 960 -340 0 0 {name=l23 sig_type=std_logic lab=A}
N 1020 -340 1060 -340 {lab=VNB}
C {devices/lab_pin.sym} 1060 -340 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=M7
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
N 20 -70 20 -90 {lab=mx}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l25 sig_type=std_logic lab=mx}
N 20 -10 20 10 {lab=VGND}
C {devices/lab_pin.sym} 20 10 0 0 {name=l26 sig_type=std_logic lab=VGND}
N -20 -40 -40 -40 {lab=B}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l27 sig_type=std_logic lab=B}
N 20 -40 60 -40 {lab=VNB}
C {devices/lab_pin.sym} 60 -40 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
N 220 -70 220 -90 {lab=ma}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l29 sig_type=std_logic lab=ma}
N 220 -10 220 10 {lab=x}
C {devices/lab_pin.sym} 220 10 0 0 {name=l30 sig_type=std_logic lab=x}
N 180 -40 160 -40 {lab=n1}
C {devices/lab_pin.sym} 160 -40 0 0 {name=l31 sig_type=std_logic lab=n1}
N 220 -40 260 -40 {lab=VPB}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
N 420 -70 420 -90 {lab=VPWR}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l33 sig_type=std_logic lab=VPWR}
N 420 -10 420 10 {lab=ma}
C {devices/lab_pin.sym} 420 10 0 0 {name=l34 sig_type=std_logic lab=ma}
N 380 -40 360 -40 {lab=A}
C {devices/lab_pin.sym} 360 -40 0 0 {name=l35 sig_type=std_logic lab=A}
N 420 -40 460 -40 {lab=VPB}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
N 620 -70 620 -90 {lab=VPWR}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l37 sig_type=std_logic lab=VPWR}
N 620 -10 620 10 {lab=ma}
C {devices/lab_pin.sym} 620 10 0 0 {name=l38 sig_type=std_logic lab=ma}
N 580 -40 560 -40 {lab=B}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l39 sig_type=std_logic lab=B}
N 620 -40 660 -40 {lab=VPB}
C {devices/lab_pin.sym} 660 -40 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -40 0 0 {name=M11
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
N 820 -70 820 -90 {lab=xn}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l41 sig_type=std_logic lab=xn}
N 820 -10 820 10 {lab=VGND}
C {devices/lab_pin.sym} 820 10 0 0 {name=l42 sig_type=std_logic lab=VGND}
N 780 -40 760 -40 {lab=x}
C {devices/lab_pin.sym} 760 -40 0 0 {name=l43 sig_type=std_logic lab=x}
N 820 -40 860 -40 {lab=VNB}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
N 1020 -70 1020 -90 {lab=VPWR}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l45 sig_type=std_logic lab=VPWR}
N 1020 -10 1020 10 {lab=xn}
C {devices/lab_pin.sym} 1020 10 0 0 {name=l46 sig_type=std_logic lab=xn}
N 980 -40 960 -40 {lab=x}
C {devices/lab_pin.sym} 960 -40 0 0 {name=l47 sig_type=std_logic lab=x}
N 1020 -40 1060 -40 {lab=VPB}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M13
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
N 20 230 20 210 {lab=SUM}
C {devices/lab_pin.sym} 20 210 0 0 {name=l49 sig_type=std_logic lab=SUM}
N 20 290 20 310 {lab=CIN}
C {devices/lab_pin.sym} 20 310 0 0 {name=l50 sig_type=std_logic lab=CIN}
N -20 260 -40 260 {lab=xn}
C {devices/lab_pin.sym} -40 260 0 0 {name=l51 sig_type=std_logic lab=xn}
N 20 260 60 260 {lab=VNB}
C {devices/lab_pin.sym} 60 260 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M14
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
model=pfet_01v8
spiceprefix=X
}
N 220 230 220 210 {lab=CIN}
C {devices/lab_pin.sym} 220 210 0 0 {name=l53 sig_type=std_logic lab=CIN}
N 220 290 220 310 {lab=SUM}
C {devices/lab_pin.sym} 220 310 0 0 {name=l54 sig_type=std_logic lab=SUM}
N 180 260 160 260 {lab=x}
C {devices/lab_pin.sym} 160 260 0 0 {name=l55 sig_type=std_logic lab=x}
N 220 260 260 260 {lab=VPB}
C {devices/lab_pin.sym} 260 260 0 1 {name=l56 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 260 0 0 {name=M15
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
N 420 230 420 210 {lab=SUM}
C {devices/lab_pin.sym} 420 210 0 0 {name=l57 sig_type=std_logic lab=SUM}
N 420 290 420 310 {lab=xn}
C {devices/lab_pin.sym} 420 310 0 0 {name=l58 sig_type=std_logic lab=xn}
N 380 260 360 260 {lab=CIN}
C {devices/lab_pin.sym} 360 260 0 0 {name=l59 sig_type=std_logic lab=CIN}
N 420 260 460 260 {lab=VNB}
C {devices/lab_pin.sym} 460 260 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
N 620 230 620 210 {lab=x}
C {devices/lab_pin.sym} 620 210 0 0 {name=l61 sig_type=std_logic lab=x}
N 620 290 620 310 {lab=SUM}
C {devices/lab_pin.sym} 620 310 0 0 {name=l62 sig_type=std_logic lab=SUM}
N 580 260 560 260 {lab=CIN}
C {devices/lab_pin.sym} 560 260 0 0 {name=l63 sig_type=std_logic lab=CIN}
N 620 260 660 260 {lab=VPB}
C {devices/lab_pin.sym} 660 260 0 1 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 260 0 0 {name=M17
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
N 820 230 820 210 {lab=co}
C {devices/lab_pin.sym} 820 210 0 0 {name=l65 sig_type=std_logic lab=co}
N 820 290 820 310 {lab=CIN}
C {devices/lab_pin.sym} 820 310 0 0 {name=l66 sig_type=std_logic lab=CIN}
N 780 260 760 260 {lab=x}
C {devices/lab_pin.sym} 760 260 0 0 {name=l67 sig_type=std_logic lab=x}
N 820 260 860 260 {lab=VNB}
C {devices/lab_pin.sym} 860 260 0 1 {name=l68 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=M18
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
model=pfet_01v8
spiceprefix=X
}
N 1020 230 1020 210 {lab=CIN}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l69 sig_type=std_logic lab=CIN}
N 1020 290 1020 310 {lab=co}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l70 sig_type=std_logic lab=co}
N 980 260 960 260 {lab=xn}
C {devices/lab_pin.sym} 960 260 0 0 {name=l71 sig_type=std_logic lab=xn}
N 1020 260 1060 260 {lab=VPB}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l72 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=M19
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
N 20 530 20 510 {lab=co}
C {devices/lab_pin.sym} 20 510 0 0 {name=l73 sig_type=std_logic lab=co}
N 20 590 20 610 {lab=VGND}
C {devices/lab_pin.sym} 20 610 0 0 {name=l74 sig_type=std_logic lab=VGND}
N -20 560 -40 560 {lab=n1}
C {devices/lab_pin.sym} -40 560 0 0 {name=l75 sig_type=std_logic lab=n1}
N 20 560 60 560 {lab=VNB}
C {devices/lab_pin.sym} 60 560 0 1 {name=l76 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=M20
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
model=pfet_01v8
spiceprefix=X
}
N 220 530 220 510 {lab=mc}
C {devices/lab_pin.sym} 220 510 0 0 {name=l77 sig_type=std_logic lab=mc}
N 220 590 220 610 {lab=co}
C {devices/lab_pin.sym} 220 610 0 0 {name=l78 sig_type=std_logic lab=co}
N 180 560 160 560 {lab=n1}
C {devices/lab_pin.sym} 160 560 0 0 {name=l79 sig_type=std_logic lab=n1}
N 220 560 260 560 {lab=VPB}
C {devices/lab_pin.sym} 260 560 0 1 {name=l80 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 560 0 0 {name=M21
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
model=pfet_01v8
spiceprefix=X
}
N 420 530 420 510 {lab=VPWR}
C {devices/lab_pin.sym} 420 510 0 0 {name=l81 sig_type=std_logic lab=VPWR}
N 420 590 420 610 {lab=mc}
C {devices/lab_pin.sym} 420 610 0 0 {name=l82 sig_type=std_logic lab=mc}
N 380 560 360 560 {lab=x}
C {devices/lab_pin.sym} 360 560 0 0 {name=l83 sig_type=std_logic lab=x}
N 420 560 460 560 {lab=VPB}
C {devices/lab_pin.sym} 460 560 0 1 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 560 0 0 {name=M22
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
N 620 530 620 510 {lab=cb}
C {devices/lab_pin.sym} 620 510 0 0 {name=l85 sig_type=std_logic lab=cb}
N 620 590 620 610 {lab=VGND}
C {devices/lab_pin.sym} 620 610 0 0 {name=l86 sig_type=std_logic lab=VGND}
N 580 560 560 560 {lab=co}
C {devices/lab_pin.sym} 560 560 0 0 {name=l87 sig_type=std_logic lab=co}
N 620 560 660 560 {lab=VNB}
C {devices/lab_pin.sym} 660 560 0 1 {name=l88 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 560 0 0 {name=M23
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
model=pfet_01v8
spiceprefix=X
}
N 820 530 820 510 {lab=VPWR}
C {devices/lab_pin.sym} 820 510 0 0 {name=l89 sig_type=std_logic lab=VPWR}
N 820 590 820 610 {lab=cb}
C {devices/lab_pin.sym} 820 610 0 0 {name=l90 sig_type=std_logic lab=cb}
N 780 560 760 560 {lab=co}
C {devices/lab_pin.sym} 760 560 0 0 {name=l91 sig_type=std_logic lab=co}
N 820 560 860 560 {lab=VPB}
C {devices/lab_pin.sym} 860 560 0 1 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 560 0 0 {name=M24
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
N 1020 530 1020 510 {lab=COUT}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l93 sig_type=std_logic lab=COUT}
N 1020 590 1020 610 {lab=VGND}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l94 sig_type=std_logic lab=VGND}
N 980 560 960 560 {lab=cb}
C {devices/lab_pin.sym} 960 560 0 0 {name=l95 sig_type=std_logic lab=cb}
N 1020 560 1060 560 {lab=VNB}
C {devices/lab_pin.sym} 1060 560 0 1 {name=l96 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=M25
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
model=pfet_01v8
spiceprefix=X
}
N 20 830 20 810 {lab=VPWR}
C {devices/lab_pin.sym} 20 810 0 0 {name=l97 sig_type=std_logic lab=VPWR}
N 20 890 20 910 {lab=COUT}
C {devices/lab_pin.sym} 20 910 0 0 {name=l98 sig_type=std_logic lab=COUT}
N -20 860 -40 860 {lab=cb}
C {devices/lab_pin.sym} -40 860 0 0 {name=l99 sig_type=std_logic lab=cb}
N 20 860 60 860 {lab=VPB}
C {devices/lab_pin.sym} 60 860 0 1 {name=l100 sig_type=std_logic lab=VPB}
