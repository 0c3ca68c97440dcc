v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 100 0 120 {}
L 4 -120 60 -100 60 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdda dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=vddl dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=strobe dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=q dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=qb dir=inout}
T {vdda} -52 -95 0 0 0.2 0.2 {}
T {vddl} 28 -95 0 0 0.2 0.2 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {strobe} -95 50 0 0 0.2 0.2 {}
T {inp} -95 -70 0 0 0.2 0.2 {}
T {inn} -95 -30 0 0 0.2 0.2 {}
T {q} 95 -30 0 1 0.2 0.2 {}
T {qb} 95 10 0 1 0.2 0.2 {}
T {@symname} -100 -140 0 0 0.2 0.2 {}
T {@name} 105 -95 0 0 0.2 0.2 {}
