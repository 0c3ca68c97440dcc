v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 -40 40 -40 60 {}
L 4 0 40 0 60 {}
L 4 40 40 40 60 {}
L 4 60 20 80 20 {}
L 4 -30 -15 30 -15 {}
L 4 -30 -5 30 -5 {}
L 4 0 -40 0 -15 {}
L 4 0 -5 0 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=sum dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=cs1 dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=cs2 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=cf dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {sum} 5 -58 0 0 0.2 0.2 {}
T {cs1} -55 25 0 0 0.2 0.2 {}
T {cf} -12 25 0 0 0.2 0.2 {}
T {cs2} 30 25 0 0 0.2 0.2 {}
T {vss} 40 10 0 0 0.2 0.2 {}
T {@symname} -60 -55 0 0 0.2 0.2 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
