v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Residue amplifier} -350 -900 0 0 0.6 0.6 {}
T {Ports} -350 -800 0 0 0.4 0.4 {}
T {Core} 0 -800 0 0 0.4 0.4 {}
T {The output is taken on the inn side, so inp is the non-inverting input.} 0 -760 0 0 0.25 0.25 {}
T {Power-down} 1300 -800 0 0 0.4 0.4 {}
T {In power-down XMPD_OUT holds out at vss} 1300 -760 0 0 0.25 0.25 {}
T {and XMPD_GATE lifts mirror_gate to vdda.} 1300 -735 0 0 0.25 0.25 {}
T {Dummies} 1300 -370 0 0 0.4 0.4 {}
T {Each dummy closes a row, so its source takes the net at that row end.} 1300 -330 0 0 0.25 0.25 {}
N 40 -720 100 -720 {lab=vdda}
N 100 -720 600 -720 {lab=vdda}
N 600 -720 1100 -720 {lab=vdda}
N 100 -720 100 -670 {lab=vdda}
N 600 -720 600 -670 {lab=vdda}
N 1100 -720 1100 -670 {lab=vdda}
N 40 -100 100 -100 {lab=vss}
N 100 -100 1100 -100 {lab=vss}
N 100 -150 100 -100 {lab=vss}
N 1100 -150 1100 -100 {lab=vss}
N 100 -610 100 -590 {lab=mirror_ref}
N 100 -590 100 -570 {lab=mirror_ref}
N 100 -590 130 -590 {lab=mirror_ref}
N 100 -510 100 -420 {lab=mirror_gate}
N 100 -420 100 -330 {lab=mirror_gate}
N 100 -420 130 -420 {lab=mirror_gate}
N 100 -270 100 -240 {lab=fold_ref}
N 100 -240 100 -210 {lab=fold_ref}
N 100 -240 420 -240 {lab=fold_ref}
N 140 -640 170 -640 {lab=mirror_gate}
N 140 -540 170 -540 {lab=vcasp}
N 140 -300 170 -300 {lab=vcasn}
N 140 -180 170 -180 {lab=vbn}
N 100 -640 40 -640 {lab=vdda}
N 100 -540 40 -540 {lab=vdda}
N 100 -300 40 -300 {lab=vss}
N 100 -180 40 -180 {lab=vss}
N 600 -610 600 -590 {lab=tail_source}
N 600 -590 600 -570 {lab=tail_source}
N 600 -590 630 -590 {lab=tail_source}
N 600 -510 600 -490 {lab=tail}
N 600 -490 600 -470 {lab=tail}
N 600 -490 630 -490 {lab=tail}
N 420 -470 600 -470 {lab=tail}
N 600 -470 780 -470 {lab=tail}
N 420 -470 420 -450 {lab=tail}
N 780 -470 780 -450 {lab=tail}
N 560 -640 530 -640 {lab=vbp}
N 560 -540 530 -540 {lab=vcasp}
N 600 -640 660 -640 {lab=vdda}
N 600 -540 660 -540 {lab=vdda}
N 380 -420 350 -420 {lab=inp}
N 420 -420 480 -420 {lab=vdda}
N 420 -390 420 -320 {lab=fold_ref}
N 420 -320 420 -240 {lab=fold_ref}
N 420 -320 450 -320 {lab=fold_ref}
N 820 -420 850 -420 {lab=inn}
N 780 -420 720 -420 {lab=vdda}
N 780 -390 780 -320 {lab=fold_out}
N 780 -320 780 -240 {lab=fold_out}
N 780 -320 750 -320 {lab=fold_out}
N 780 -240 1100 -240 {lab=fold_out}
N 1100 -610 1100 -590 {lab=mirror_out}
N 1100 -590 1100 -570 {lab=mirror_out}
N 1100 -590 1070 -590 {lab=mirror_out}
N 1100 -510 1100 -420 {lab=out}
N 1100 -420 1100 -330 {lab=out}
N 1100 -420 1130 -420 {lab=out}
N 1100 -270 1100 -240 {lab=fold_out}
N 1100 -240 1100 -210 {lab=fold_out}
N 1060 -640 1030 -640 {lab=mirror_gate}
N 1060 -540 1030 -540 {lab=vcasp}
N 1060 -300 1030 -300 {lab=vcasn}
N 1060 -180 1030 -180 {lab=vbn}
N 1100 -640 1160 -640 {lab=vdda}
N 1100 -540 1160 -540 {lab=vdda}
N 1100 -300 1160 -300 {lab=vss}
N 1100 -180 1160 -180 {lab=vss}
N 1430 -690 1540 -690 {lab=vdda}
N 1540 -690 1820 -690 {lab=vdda}
N 1540 -690 1540 -650 {lab=vdda}
N 1820 -690 1820 -650 {lab=vdda}
N 1500 -620 1460 -620 {lab=pd}
N 1460 -620 1460 -560 {lab=pd}
N 1460 -560 1460 -500 {lab=pd}
N 1460 -500 1500 -500 {lab=pd}
N 1460 -560 1430 -560 {lab=pd}
N 1540 -590 1540 -560 {lab=pdb}
N 1540 -560 1540 -530 {lab=pdb}
N 1540 -560 1570 -560 {lab=pdb}
N 1540 -620 1600 -620 {lab=vdda}
N 1540 -500 1600 -500 {lab=vss}
N 1540 -470 1540 -430 {lab=vss}
N 1430 -430 1540 -430 {lab=vss}
N 1540 -430 2040 -430 {lab=vss}
N 1780 -620 1750 -620 {lab=pdb}
N 1820 -590 1820 -560 {lab=mirror_gate}
N 1820 -560 1850 -560 {lab=mirror_gate}
N 1820 -620 1880 -620 {lab=vdda}
N 2000 -500 1970 -500 {lab=pd}
N 2040 -530 2040 -560 {lab=out}
N 2040 -560 2070 -560 {lab=out}
N 2040 -500 2100 -500 {lab=vss}
N 2040 -470 2040 -430 {lab=vss}
N 1330 -130 1410 -130 {lab=vdda}
N 1410 -130 1480 -130 {lab=vdda}
N 1480 -130 1650 -130 {lab=vdda}
N 1650 -130 1720 -130 {lab=vdda}
N 1720 -130 1890 -130 {lab=vdda}
N 1890 -130 1960 -130 {lab=vdda}
N 1960 -130 2130 -130 {lab=vdda}
N 2130 -130 2200 -130 {lab=vdda}
N 2200 -130 2370 -130 {lab=vdda}
N 2370 -130 2440 -130 {lab=vdda}
N 2440 -130 2610 -130 {lab=vdda}
N 2610 -130 2680 -130 {lab=vdda}
N 1480 -170 1480 -130 {lab=vdda}
N 1720 -170 1720 -130 {lab=vdda}
N 1960 -170 1960 -130 {lab=vdda}
N 2200 -170 2200 -130 {lab=vdda}
N 2440 -170 2440 -130 {lab=vdda}
N 2680 -170 2680 -130 {lab=vdda}
N 1440 -200 1410 -200 {lab=vdda}
N 1410 -200 1410 -130 {lab=vdda}
N 1680 -200 1650 -200 {lab=vdda}
N 1650 -200 1650 -130 {lab=vdda}
N 1920 -200 1890 -200 {lab=vdda}
N 1890 -200 1890 -130 {lab=vdda}
N 2160 -200 2130 -200 {lab=vdda}
N 2130 -200 2130 -130 {lab=vdda}
N 2400 -200 2370 -200 {lab=vdda}
N 2370 -200 2370 -130 {lab=vdda}
N 2640 -200 2610 -200 {lab=vdda}
N 2610 -200 2610 -130 {lab=vdda}
N 1480 -200 1540 -200 {lab=vdda}
N 1720 -200 1780 -200 {lab=vdda}
N 1960 -200 2020 -200 {lab=vdda}
N 2200 -200 2260 -200 {lab=vdda}
N 2440 -200 2500 -200 {lab=vdda}
N 2680 -200 2740 -200 {lab=vdda}
N 1480 -230 1480 -250 {lab=vdda}
N 1480 -250 1510 -250 {lab=vdda}
N 1720 -230 1720 -250 {lab=tail_source}
N 1720 -250 1750 -250 {lab=tail_source}
N 1960 -230 1960 -250 {lab=tail}
N 1960 -250 1990 -250 {lab=tail}
N 2200 -230 2200 -250 {lab=vdda}
N 2200 -250 2230 -250 {lab=vdda}
N 2440 -230 2440 -250 {lab=mirror_ref}
N 2440 -250 2470 -250 {lab=mirror_ref}
N 2680 -230 2680 -250 {lab=mirror_out}
N 2680 -250 2710 -250 {lab=mirror_out}
N 1330 -70 1360 -70 {lab=vss}
N 1360 -70 1480 -70 {lab=vss}
N 1480 -70 1600 -70 {lab=vss}
N 1600 -70 1720 -70 {lab=vss}
N 1720 -70 1840 -70 {lab=vss}
N 1840 -70 1960 -70 {lab=vss}
N 1480 -30 1480 -70 {lab=vss}
N 1720 -30 1720 -70 {lab=vss}
N 1960 -30 1960 -70 {lab=vss}
N 1440 0 1360 0 {lab=vss}
N 1360 0 1360 -70 {lab=vss}
N 1680 0 1600 0 {lab=vss}
N 1600 0 1600 -70 {lab=vss}
N 1920 0 1840 0 {lab=vss}
N 1840 0 1840 -70 {lab=vss}
N 1480 0 1540 0 {lab=vss}
N 1720 0 1780 0 {lab=vss}
N 1960 0 2020 0 {lab=vss}
N 1480 30 1480 50 {lab=vss}
N 1480 50 1510 50 {lab=vss}
N 1720 30 1720 50 {lab=fold_ref}
N 1720 50 1750 50 {lab=fold_ref}
N 1960 30 1960 50 {lab=fold_out}
N 1960 50 1990 50 {lab=fold_out}
C {devices/iopin.sym} -350 -740 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -350 -710 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -350 -680 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -350 -650 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -350 -620 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -350 -590 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -350 -560 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} -350 -530 0 0 {name=p8 lab=vbn}
C {devices/iopin.sym} -350 -500 0 0 {name=p9 lab=vcasn}
C {devices/iopin.sym} -350 -470 0 0 {name=p10 lab=vcasp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -640 0 0 {name=MTAIL W=2 L=1 nf=1 mult=24 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -540 0 0 {name=MTAILCAS W=2 L=1 nf=1 mult=48 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -420 0 0 {name=MINP W=2 L=1 nf=1 mult=16 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -420 0 1 {name=MINN W=2 L=1 nf=1 mult=16 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -180 0 1 {name=MSINK_REF W=2 L=1 nf=1 mult=24 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -180 0 0 {name=MSINK_OUT W=2 L=1 nf=1 mult=24 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -300 0 1 {name=MCASN_REF W=2 L=1 nf=1 mult=48 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -300 0 0 {name=MCASN_OUT W=2 L=1 nf=1 mult=48 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -540 0 1 {name=MCASP_REF W=2 L=1 nf=1 mult=40 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -540 0 0 {name=MCASP_OUT W=2 L=1 nf=1 mult=40 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -640 0 1 {name=MMIR_REF W=2 L=1 nf=1 mult=24 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -640 0 0 {name=MMIR_OUT W=2 L=1 nf=1 mult=24 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 40 -720 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 40 -640 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 40 -540 0 0 {name=l4 lab=vdda}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 40 -180 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 170 -640 0 1 {name=l7 lab=mirror_gate}
C {devices/lab_pin.sym} 170 -540 0 1 {name=l8 lab=vcasp}
C {devices/lab_pin.sym} 170 -300 0 1 {name=l9 lab=vcasn}
C {devices/lab_pin.sym} 170 -180 0 1 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 130 -590 0 1 {name=l11 lab=mirror_ref}
C {devices/lab_pin.sym} 130 -420 0 1 {name=l12 lab=mirror_gate}
C {devices/lab_pin.sym} 530 -640 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 530 -540 0 0 {name=l14 lab=vcasp}
C {devices/lab_pin.sym} 660 -640 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 660 -540 0 1 {name=l16 lab=vdda}
C {devices/lab_pin.sym} 630 -590 0 1 {name=l17 lab=tail_source}
C {devices/lab_pin.sym} 630 -490 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 350 -420 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 480 -420 0 1 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 450 -320 0 1 {name=l21 lab=fold_ref}
C {devices/lab_pin.sym} 850 -420 0 1 {name=l22 lab=inn}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 750 -320 0 0 {name=l24 lab=fold_out}
C {devices/lab_pin.sym} 1030 -640 0 0 {name=l25 lab=mirror_gate}
C {devices/lab_pin.sym} 1030 -540 0 0 {name=l26 lab=vcasp}
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l27 lab=vcasn}
C {devices/lab_pin.sym} 1030 -180 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 1160 -640 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 1160 -540 0 1 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1160 -180 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1070 -590 0 0 {name=l33 lab=mirror_out}
C {devices/lab_pin.sym} 1130 -420 0 1 {name=l34 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -620 0 0 {name=MINV_P W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 -500 0 0 {name=MINV_N W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -620 0 0 {name=MPD_GATE W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -500 0 0 {name=MPD_OUT W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1430 -690 0 0 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 1430 -430 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1430 -560 0 0 {name=l37 lab=pd}
C {devices/lab_pin.sym} 1570 -560 0 1 {name=l38 lab=pdb}
C {devices/lab_pin.sym} 1600 -620 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 1600 -500 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1750 -620 0 0 {name=l41 lab=pdb}
C {devices/lab_pin.sym} 1850 -560 0 1 {name=l42 lab=mirror_gate}
C {devices/lab_pin.sym} 1880 -620 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 1970 -500 0 0 {name=l44 lab=pd}
C {devices/lab_pin.sym} 2070 -560 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 2100 -500 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 -200 0 0 {name=MDUM_TAIL W=2 L=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -200 0 0 {name=MDUM_TAILCAS W=2 L=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 -200 0 0 {name=MDUM_PAIR W=2 L=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2180 -200 0 0 {name=MDUM_MIR W=2 L=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 -200 0 0 {name=MDUM_CASP_REF W=2 L=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2660 -200 0 0 {name=MDUM_CASP_OUT W=2 L=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 0 0 0 {name=MDUM_SINK W=2 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 0 0 0 {name=MDUM_CASN_REF W=2 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1940 0 0 0 {name=MDUM_CASN_OUT W=2 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1330 -130 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 1540 -200 0 1 {name=l48 lab=vdda}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l50 lab=vdda}
C {devices/lab_pin.sym} 2260 -200 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 2500 -200 0 1 {name=l52 lab=vdda}
C {devices/lab_pin.sym} 2740 -200 0 1 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 1510 -250 0 1 {name=l54 lab=vdda}
C {devices/lab_pin.sym} 1750 -250 0 1 {name=l55 lab=tail_source}
C {devices/lab_pin.sym} 1990 -250 0 1 {name=l56 lab=tail}
C {devices/lab_pin.sym} 2230 -250 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 2470 -250 0 1 {name=l58 lab=mirror_ref}
C {devices/lab_pin.sym} 2710 -250 0 1 {name=l59 lab=mirror_out}
C {devices/lab_pin.sym} 1330 -70 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1510 50 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1750 50 0 1 {name=l65 lab=fold_ref}
C {devices/lab_pin.sym} 1990 50 0 1 {name=l66 lab=fold_out}
