v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {4-bit ripple-carry stack: four full adders, bit 0 at the bottom; the carry out of bit i is wired to the carry in of bit i+1. Each bit's body pins go to its rails (the taps of every bit tie well and substrate to VPWR and VGND). The adder symbol is bound to the stacked cell's own schematic at LVS (avens/stack.py).} -400 -200 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -400 -80 0 0 {name=p2 lab=B0}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=CIN0}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=A1}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=B1}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=A2}
C {devices/ipin.sym} -400 20 0 0 {name=p7 lab=B2}
C {devices/ipin.sym} -400 40 0 0 {name=p8 lab=A3}
C {devices/ipin.sym} -400 60 0 0 {name=p9 lab=B3}
C {devices/opin.sym} -300 -100 0 0 {name=p10 lab=SUM0}
C {devices/opin.sym} -300 -80 0 0 {name=p11 lab=SUM1}
C {devices/opin.sym} -300 -60 0 0 {name=p12 lab=SUM2}
C {devices/opin.sym} -300 -40 0 0 {name=p13 lab=SUM3}
C {devices/opin.sym} -300 -20 0 0 {name=p14 lab=COUT3}
C {devices/iopin.sym} -300 20 0 0 {name=p15 lab=VPWR}
C {devices/iopin.sym} -300 40 0 0 {name=p16 lab=VGND}
C {stacks/adder.sym} 0 900 0 0 {name=X0}
C {devices/lab_pin.sym} -60 860 0 0 {name=l1 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} -60 900 0 0 {name=l2 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} -60 940 0 0 {name=l3 sig_type=std_logic lab=CIN0}
C {devices/lab_pin.sym} 60 860 0 1 {name=l4 sig_type=std_logic lab=SUM0}
C {devices/lab_pin.sym} -20 830 0 0 {name=l5 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 830 0 1 {name=l6 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 970 0 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 970 0 1 {name=l8 sig_type=std_logic lab=VGND}
N 60 940 120 940 {lab=c1}
N 120 940 120 750 {lab=c1}
N 120 750 -120 750 {lab=c1}
N -120 750 -120 640 {lab=c1}
N -120 640 -60 640 {lab=c1}
C {stacks/adder.sym} 0 600 0 0 {name=X1}
C {devices/lab_pin.sym} -60 560 0 0 {name=l9 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -60 600 0 0 {name=l10 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 60 560 0 1 {name=l11 sig_type=std_logic lab=SUM1}
C {devices/lab_pin.sym} -20 530 0 0 {name=l12 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 530 0 1 {name=l13 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 670 0 0 {name=l14 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 670 0 1 {name=l15 sig_type=std_logic lab=VGND}
N 60 640 120 640 {lab=c2}
N 120 640 120 450 {lab=c2}
N 120 450 -120 450 {lab=c2}
N -120 450 -120 340 {lab=c2}
N -120 340 -60 340 {lab=c2}
C {stacks/adder.sym} 0 300 0 0 {name=X2}
C {devices/lab_pin.sym} -60 260 0 0 {name=l16 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} -60 300 0 0 {name=l17 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 60 260 0 1 {name=l18 sig_type=std_logic lab=SUM2}
C {devices/lab_pin.sym} -20 230 0 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 230 0 1 {name=l20 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 370 0 0 {name=l21 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 370 0 1 {name=l22 sig_type=std_logic lab=VGND}
N 60 340 120 340 {lab=c3}
N 120 340 120 150 {lab=c3}
N 120 150 -120 150 {lab=c3}
N -120 150 -120 40 {lab=c3}
N -120 40 -60 40 {lab=c3}
C {stacks/adder.sym} 0 0 0 0 {name=X3}
C {devices/lab_pin.sym} -60 -40 0 0 {name=l23 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} -60 0 0 0 {name=l24 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 60 -40 0 1 {name=l25 sig_type=std_logic lab=SUM3}
C {devices/lab_pin.sym} 60 40 0 1 {name=l26 sig_type=std_logic lab=COUT3}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l27 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l28 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 70 0 0 {name=l29 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 70 0 1 {name=l30 sig_type=std_logic lab=VGND}
