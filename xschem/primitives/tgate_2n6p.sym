v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -20 -10 60 -10 60 130 -20 130 -20 -10 {}
L 4 -40 10 -20 10 {}
B 5 -42.5 7.5 -37.5 12.5 {name=a dir=inout}
T {a} -15 4 0 0 0.2 0.2 {}
L 4 -40 30 -20 30 {}
B 5 -42.5 27.5 -37.5 32.5 {name=b dir=inout}
T {b} -15 24 0 0 0.2 0.2 {}
L 4 -40 50 -20 50 {}
B 5 -42.5 47.5 -37.5 52.5 {name=gn dir=inout}
T {gn} -15 44 0 0 0.2 0.2 {}
L 4 -40 70 -20 70 {}
B 5 -42.5 67.5 -37.5 72.5 {name=gp dir=inout}
T {gp} -15 64 0 0 0.2 0.2 {}
L 4 -40 90 -20 90 {}
B 5 -42.5 87.5 -37.5 92.5 {name=nw dir=inout}
T {nw} -15 84 0 0 0.2 0.2 {}
L 4 -40 110 -20 110 {}
B 5 -42.5 107.5 -37.5 112.5 {name=vss dir=inout}
T {vss} -15 104 0 0 0.2 0.2 {}
T {@symname} -20 135 0 0 0.2 0.2 {}
T {@name} -20 -30 0 0 0.2 0.2 {}
