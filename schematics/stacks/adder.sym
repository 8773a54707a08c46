v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=primitive
format="@name @@A @@B @@CIN @@SUM @@COUT @@VPWR @@VGND @@VPB @@VNB adder"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 -60 40 -40 40 {}
L 4 40 -40 60 -40 {}
L 4 40 40 60 40 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 -20 50 -20 70 {}
L 4 20 50 20 70 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=CIN dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=SUM dir=out}
B 5 57.5 37.5 62.5 42.5 {name=COUT dir=out}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VPWR dir=inout}
B 5 -22.5 67.5 -17.5 72.5 {name=VGND dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=VPB dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=VNB dir=inout}
T {@name} -35 -45 0 0 0.2 0.2 {}
T {full adder (the stacked cell, bound at LVS)} -35 -10 0 0 0.12 0.12 {}
T {A} -35 -45 0 0 0.15 0.15 {}
T {B} -35 -5 0 0 0.15 0.15 {}
T {CIN} -35 35 0 0 0.15 0.15 {}
T {SUM} 35 -45 0 1 0.15 0.15 {}
T {COUT} 35 35 0 1 0.15 0.15 {}
