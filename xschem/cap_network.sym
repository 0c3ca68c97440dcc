v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
L 4 -40 -60 -40 -40 {}
L 4 40 -60 40 -40 {}
L 4 -60 40 -60 60 {}
L 4 -20 40 -20 60 {}
L 4 40 40 40 60 {}
L 4 80 20 100 20 {}
L 4 -40 -40 -40 -25 {}
L 4 -60 -25 -20 -25 {}
L 4 -60 -25 -60 -5 {}
L 4 -20 -25 -20 -5 {}
L 4 -72 -5 -48 -5 {}
L 4 -72 5 -48 5 {}
L 4 -32 -5 -8 -5 {}
L 4 -32 5 -8 5 {}
L 4 -60 5 -60 40 {}
L 4 -20 5 -20 40 {}
L 4 40 -40 40 -5 {}
L 4 28 -5 52 -5 {}
L 4 28 5 52 5 {}
L 4 40 5 40 40 {}
B 5 37.5 -62.5 42.5 -57.5 {name=sum dir=inout}
B 5 -42.5 -62.5 -37.5 -57.5 {name=cs_top dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=cs1 dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=cs2 dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=cf dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
T {sum} 45 -58 0 0 0.2 0.2 {}
T {cs_top} -35 -58 0 0 0.2 0.2 {}
T {cs1} -57 22 0 0 0.2 0.2 {}
T {cs2} -17 22 0 0 0.2 0.2 {}
T {cf} 43 22 0 0 0.2 0.2 {}
T {vss} 60 8 0 0 0.2 0.2 {}
T {@symname} -80 65 0 0 0.2 0.2 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
