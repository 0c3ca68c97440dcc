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
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 60 -100 60 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 100 0 120 0 {}
L 4 -60 -120 -60 -100 {}
L 4 -60 100 -60 120 {}
L 4 60 100 60 120 {}
L 4 60 -120 60 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=pd dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=inout}
B 5 -62.5 -122.5 -57.5 -117.5 {name=vbp dir=inout}
B 5 -62.5 117.5 -57.5 122.5 {name=vbn dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=vcasn dir=inout}
B 5 57.5 -122.5 62.5 -117.5 {name=vcasp dir=inout}
T {vdda} -12 -95 0 0 0.2 0.2 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {pd} -95 50 0 0 0.2 0.2 {}
T {inp} -95 -70 0 0 0.2 0.2 {}
T {inn} -95 -30 0 0 0.2 0.2 {}
T {out} 95 -10 0 1 0.2 0.2 {}
T {vbp} -70 -95 0 0 0.2 0.2 {}
T {vbn} -70 80 0 0 0.2 0.2 {}
T {vcasn} 45 80 0 0 0.2 0.2 {}
T {vcasp} 45 -95 0 0 0.2 0.2 {}
T {@symname} -100 -140 0 0 0.2 0.2 {}
T {@name} 105 -95 0 0 0.2 0.2 {}
