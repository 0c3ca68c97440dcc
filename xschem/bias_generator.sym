v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 0 -80 0 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=vbp dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vcasn dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vcasp dir=inout}
T {vdda} -15 -95 0 0 0.2 0.2 {}
T {vss} -12 80 0 0 0.2 0.2 {}
T {pd} -75 -10 0 0 0.2 0.2 {}
T {vbp} 75 -70 0 1 0.2 0.2 {}
T {vbn} 75 -30 0 1 0.2 0.2 {}
T {vcasn} 75 10 0 1 0.2 0.2 {}
T {vcasp} 75 50 0 1 0.2 0.2 {}
T {@symname} -80 -135 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
