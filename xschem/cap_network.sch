v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor network} 80 -300 0 0 0.5 0.5 {}
T {cap_mim_m3_1 units of 4 um by 4 um, common-centroid 4 by 4 core} 80 -250 0 0 0.25 0.25 {}
T {Cf's top plates on the summing node, the Cs top plates on cs_top, bottom plates to the switches} 80 -225 0 0 0.25 0.25 {}
T {Dummy ring of 20 units, both plates on vss} 80 -200 0 0 0.25 0.25 {}
T {Cf} 230 -10 0 0 0.3 0.3 {}
T {Cs1} 430 -10 0 0 0.3 0.3 {}
T {Cs2} 630 -10 0 0 0.3 0.3 {}
T {Dummies} 830 -10 0 0 0.3 0.3 {}
N 120 -100 200 -100 {lab=sum}
N 200 -100 200 -30 {lab=sum}
N 400 -100 680 -100 {lab=cs_top}
N 400 -100 400 -30 {lab=cs_top}
N 600 -100 600 -30 {lab=cs_top}
N 200 30 200 120 {lab=cf}
N 400 30 400 120 {lab=cs1}
N 600 30 600 120 {lab=cs2}
N 800 -30 800 -60 {lab=vss}
N 800 -60 880 -60 {lab=vss}
N 800 30 800 60 {lab=vss}
N 800 60 880 60 {lab=vss}
N 880 -60 880 120 {lab=vss}
C {devices/iopin.sym} 120 -100 0 1 {name=p1 lab=sum}
C {devices/iopin.sym} 680 -100 0 0 {name=p6 lab=cs_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 model=cap_mim_m3_1 W=4 L=4 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C4 model=cap_mim_m3_1 W=4 L=4 MF=20 spiceprefix=X}
C {devices/iopin.sym} 200 120 1 0 {name=p4 lab=cf}
C {devices/iopin.sym} 400 120 1 0 {name=p2 lab=cs1}
C {devices/iopin.sym} 600 120 1 0 {name=p3 lab=cs2}
C {devices/iopin.sym} 880 120 1 0 {name=p5 lab=vss}
