v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {4-bit carry-save stack: four independent full adders, bit 0 at the bottom; each bit's carry out leaves the stack (to the next column of a carry-save array). Each bit's body pins go to its rails (the taps of every bit tie well and substrate to VPWR and VGND). The adder symbol is bound to the stacked cell's own schematic at LVS (avens/stack.py).} -400 -260 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -160 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -400 -140 0 0 {name=p2 lab=B0}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=CIN0}
C {devices/ipin.sym} -400 -100 0 0 {name=p4 lab=A1}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=B1}
C {devices/ipin.sym} -400 -60 0 0 {name=p6 lab=CIN1}
C {devices/ipin.sym} -400 -40 0 0 {name=p7 lab=A2}
C {devices/ipin.sym} -400 -20 0 0 {name=p8 lab=B2}
C {devices/ipin.sym} -400 0 0 0 {name=p9 lab=CIN2}
C {devices/ipin.sym} -400 20 0 0 {name=p10 lab=A3}
C {devices/ipin.sym} -400 40 0 0 {name=p11 lab=B3}
C {devices/ipin.sym} -400 60 0 0 {name=p12 lab=CIN3}
C {devices/opin.sym} -300 -160 0 0 {name=p13 lab=SUM0}
C {devices/opin.sym} -300 -140 0 0 {name=p14 lab=COUT0}
C {devices/opin.sym} -300 -120 0 0 {name=p15 lab=SUM1}
C {devices/opin.sym} -300 -100 0 0 {name=p16 lab=COUT1}
C {devices/opin.sym} -300 -80 0 0 {name=p17 lab=SUM2}
C {devices/opin.sym} -300 -60 0 0 {name=p18 lab=COUT2}
C {devices/opin.sym} -300 -40 0 0 {name=p19 lab=SUM3}
C {devices/opin.sym} -300 -20 0 0 {name=p20 lab=COUT3}
C {devices/iopin.sym} -300 20 0 0 {name=p21 lab=VPWR}
C {devices/iopin.sym} -300 40 0 0 {name=p22 lab=VGND}
C {stacks/adder.sym} 0 900 0 0 {name=X0}
C {devices/lab_pin.sym} -60 860 0 0 {name=l1 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} -60 900 0 0 {name=l2 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} -60 940 0 0 {name=l3 sig_type=std_logic lab=CIN0}
C {devices/lab_pin.sym} 60 860 0 1 {name=l4 sig_type=std_logic lab=SUM0}
C {devices/lab_pin.sym} 60 940 0 1 {name=l5 sig_type=std_logic lab=COUT0}
C {devices/lab_pin.sym} -20 830 0 0 {name=l6 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 830 0 1 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 970 0 0 {name=l8 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 970 0 1 {name=l9 sig_type=std_logic lab=VGND}
C {stacks/adder.sym} 0 600 0 0 {name=X1}
C {devices/lab_pin.sym} -60 560 0 0 {name=l10 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -60 600 0 0 {name=l11 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -60 640 0 0 {name=l12 sig_type=std_logic lab=CIN1}
C {devices/lab_pin.sym} 60 560 0 1 {name=l13 sig_type=std_logic lab=SUM1}
C {devices/lab_pin.sym} 60 640 0 1 {name=l14 sig_type=std_logic lab=COUT1}
C {devices/lab_pin.sym} -20 530 0 0 {name=l15 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 530 0 1 {name=l16 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 670 0 0 {name=l17 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 670 0 1 {name=l18 sig_type=std_logic lab=VGND}
C {stacks/adder.sym} 0 300 0 0 {name=X2}
C {devices/lab_pin.sym} -60 260 0 0 {name=l19 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} -60 300 0 0 {name=l20 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} -60 340 0 0 {name=l21 sig_type=std_logic lab=CIN2}
C {devices/lab_pin.sym} 60 260 0 1 {name=l22 sig_type=std_logic lab=SUM2}
C {devices/lab_pin.sym} 60 340 0 1 {name=l23 sig_type=std_logic lab=COUT2}
C {devices/lab_pin.sym} -20 230 0 0 {name=l24 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 370 0 0 {name=l26 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=VGND}
C {stacks/adder.sym} 0 0 0 0 {name=X3}
C {devices/lab_pin.sym} -60 -40 0 0 {name=l28 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} -60 0 0 0 {name=l29 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} -60 40 0 0 {name=l30 sig_type=std_logic lab=CIN3}
C {devices/lab_pin.sym} 60 -40 0 1 {name=l31 sig_type=std_logic lab=SUM3}
C {devices/lab_pin.sym} 60 40 0 1 {name=l32 sig_type=std_logic lab=COUT3}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l33 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l34 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 70 0 0 {name=l35 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 70 0 1 {name=l36 sig_type=std_logic lab=VGND}
