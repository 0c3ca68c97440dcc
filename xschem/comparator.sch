v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} -350 -1000 0 0 0.6 0.6 {}
T {Ports} -350 -900 0 0 0.4 0.4 {}
T {StrongARM latch} 0 -900 0 0 0.4 0.4 {}
T {When inp is above inn, oa falls and q goes high.} 0 -860 0 0 0.25 0.25 {}
T {Output inverters} 1300 -900 0 0 0.4 0.4 {}
T {The wide NMOS gives a low threshold,} 1300 -860 0 0 0.25 0.25 {}
T {so s and r stay low while oa and ob fall together.} 1300 -835 0 0 0.25 0.25 {}
T {Set-reset latch} 1900 -900 0 0 0.4 0.4 {}
T {The latch runs on vddl and holds q while s and r are low.} 1900 -860 0 0 0.25 0.25 {}
T {Dummies} 1300 -150 0 0 0.4 0.4 {}
T {Each dummy closes a row, so its source takes the net at that row end.} 1300 -110 0 0 0.25 0.25 {}
T {Kickback compensation} 0 100 0 0 0.4 0.4 {}
T {The tail is reset to vdda, so the pair's gate charge at the strobe mirrors that of MCOMP_A and MCOMP_B,} 0 140 0 0 0.25 0.25 {}
T {whose channels on the strobe return it.} 0 165 0 0 0.25 0.25 {}
N 30 -760 60 -760 {lab=vdda}
N 60 -760 340 -760 {lab=vdda}
N 340 -760 860 -760 {lab=vdda}
N 860 -760 1140 -760 {lab=vdda}
N 60 -730 60 -760 {lab=vdda}
N 60 -670 60 -640 {lab=xa}
N 20 -700 -10 -700 {lab=strobe}
N 60 -700 120 -700 {lab=vdda}
N 340 -730 340 -760 {lab=vdda}
N 340 -670 340 -640 {lab=oa}
N 300 -700 270 -700 {lab=strobe}
N 340 -700 400 -700 {lab=vdda}
N 860 -730 860 -760 {lab=vdda}
N 860 -670 860 -640 {lab=ob}
N 900 -700 930 -700 {lab=strobe}
N 860 -700 800 -700 {lab=vdda}
N 1140 -730 1140 -760 {lab=vdda}
N 1140 -670 1140 -640 {lab=xb}
N 1180 -700 1210 -700 {lab=strobe}
N 1140 -700 1080 -700 {lab=vdda}
N 30 -600 420 -600 {lab=vdda}
N 420 -600 780 -600 {lab=vdda}
N 420 -550 420 -600 {lab=vdda}
N 420 -490 420 -460 {lab=oa}
N 420 -460 420 -430 {lab=oa}
N 420 -460 450 -460 {lab=oa}
N 420 -370 420 -340 {lab=xa}
N 420 -340 420 -310 {lab=xa}
N 420 -340 450 -340 {lab=xa}
N 420 -250 420 -220 {lab=tail}
N 380 -520 350 -520 {lab=ob}
N 380 -400 350 -400 {lab=ob}
N 380 -280 350 -280 {lab=inp}
N 420 -520 480 -520 {lab=vdda}
N 420 -400 480 -400 {lab=vss}
N 420 -280 480 -280 {lab=vss}
N 780 -550 780 -600 {lab=vdda}
N 780 -490 780 -460 {lab=ob}
N 780 -460 780 -430 {lab=ob}
N 780 -460 750 -460 {lab=ob}
N 780 -370 780 -340 {lab=xb}
N 780 -340 780 -310 {lab=xb}
N 780 -340 750 -340 {lab=xb}
N 780 -250 780 -220 {lab=tail}
N 820 -520 850 -520 {lab=oa}
N 820 -400 850 -400 {lab=oa}
N 820 -280 850 -280 {lab=inn}
N 780 -520 720 -520 {lab=vdda}
N 780 -400 720 -400 {lab=vss}
N 780 -280 720 -280 {lab=vss}
N 420 -220 600 -220 {lab=tail}
N 600 -220 780 -220 {lab=tail}
N 600 -220 600 -200 {lab=tail}
N 600 -200 600 -180 {lab=tail}
N 600 -200 630 -200 {lab=tail}
N 560 -150 530 -150 {lab=strobe}
N 600 -150 660 -150 {lab=vss}
N 600 -120 600 -80 {lab=vss}
N 30 -80 600 -80 {lab=vss}
N 1420 -550 1420 -600 {lab=vdda}
N 1420 -490 1420 -460 {lab=s}
N 1420 -460 1420 -430 {lab=s}
N 1420 -460 1450 -460 {lab=s}
N 1420 -370 1420 -320 {lab=vss}
N 1380 -520 1350 -520 {lab=oa}
N 1350 -520 1350 -460 {lab=oa}
N 1350 -460 1350 -400 {lab=oa}
N 1350 -400 1380 -400 {lab=oa}
N 1350 -460 1320 -460 {lab=oa}
N 1420 -520 1480 -520 {lab=vdda}
N 1420 -400 1480 -400 {lab=vss}
N 1700 -550 1700 -600 {lab=vdda}
N 1700 -490 1700 -460 {lab=r}
N 1700 -460 1700 -430 {lab=r}
N 1700 -460 1730 -460 {lab=r}
N 1700 -370 1700 -320 {lab=vss}
N 1660 -520 1630 -520 {lab=ob}
N 1630 -520 1630 -460 {lab=ob}
N 1630 -460 1630 -400 {lab=ob}
N 1630 -400 1660 -400 {lab=ob}
N 1630 -460 1600 -460 {lab=ob}
N 1700 -520 1760 -520 {lab=vdda}
N 1700 -400 1760 -400 {lab=vss}
N 1970 -630 2000 -630 {lab=vddl}
N 2000 -630 2480 -630 {lab=vddl}
N 1970 -230 2000 -230 {lab=vss}
N 2000 -230 2240 -230 {lab=vss}
N 2240 -230 2480 -230 {lab=vss}
N 2480 -230 2720 -230 {lab=vss}
N 2000 -590 2000 -630 {lab=vddl}
N 2000 -530 2000 -500 {lab=qm}
N 2000 -500 2000 -470 {lab=qm}
N 2000 -500 2030 -500 {lab=qm}
N 2000 -410 2000 -370 {lab=q}
N 2000 -370 2000 -330 {lab=q}
N 2000 -370 2240 -370 {lab=q}
N 2240 -370 2240 -330 {lab=q}
N 2240 -370 2270 -370 {lab=q}
N 2000 -270 2000 -230 {lab=vss}
N 2240 -270 2240 -230 {lab=vss}
N 1960 -560 1930 -560 {lab=r}
N 1960 -440 1930 -440 {lab=qb}
N 1960 -300 1930 -300 {lab=r}
N 2280 -300 2310 -300 {lab=qb}
N 2000 -560 2060 -560 {lab=vddl}
N 2000 -440 2060 -440 {lab=vddl}
N 2000 -300 2060 -300 {lab=vss}
N 2240 -300 2180 -300 {lab=vss}
N 2480 -590 2480 -630 {lab=vddl}
N 2480 -530 2480 -500 {lab=qbm}
N 2480 -500 2480 -470 {lab=qbm}
N 2480 -500 2510 -500 {lab=qbm}
N 2480 -410 2480 -370 {lab=qb}
N 2480 -370 2480 -330 {lab=qb}
N 2480 -370 2720 -370 {lab=qb}
N 2720 -370 2720 -330 {lab=qb}
N 2720 -370 2750 -370 {lab=qb}
N 2480 -270 2480 -230 {lab=vss}
N 2720 -270 2720 -230 {lab=vss}
N 2440 -560 2410 -560 {lab=s}
N 2440 -440 2410 -440 {lab=q}
N 2440 -300 2410 -300 {lab=s}
N 2760 -300 2790 -300 {lab=q}
N 2480 -560 2540 -560 {lab=vddl}
N 2480 -440 2540 -440 {lab=vddl}
N 2480 -300 2540 -300 {lab=vss}
N 2720 -300 2660 -300 {lab=vss}
N 1330 70 1410 70 {lab=vdda}
N 1410 70 1480 70 {lab=vdda}
N 1480 30 1480 70 {lab=vdda}
N 1440 0 1410 0 {lab=vdda}
N 1410 0 1410 70 {lab=vdda}
N 1480 -30 1480 -50 {lab=vdda}
N 1480 -50 1510 -50 {lab=vdda}
N 1480 0 1540 0 {lab=vdda}
N 1330 130 1360 130 {lab=vss}
N 1360 130 1480 130 {lab=vss}
N 1480 130 1600 130 {lab=vss}
N 1600 130 1720 130 {lab=vss}
N 1720 130 1840 130 {lab=vss}
N 1840 130 1960 130 {lab=vss}
N 1960 130 2080 130 {lab=vss}
N 2080 130 2200 130 {lab=vss}
N 1480 170 1480 130 {lab=vss}
N 1440 200 1360 200 {lab=vss}
N 1360 200 1360 130 {lab=vss}
N 1480 230 1480 250 {lab=tail}
N 1480 250 1510 250 {lab=tail}
N 1480 200 1540 200 {lab=vss}
N 1720 170 1720 130 {lab=vss}
N 1680 200 1600 200 {lab=vss}
N 1600 200 1600 130 {lab=vss}
N 1720 230 1720 250 {lab=tail}
N 1720 250 1750 250 {lab=tail}
N 1720 200 1780 200 {lab=vss}
N 1960 170 1960 130 {lab=vss}
N 1920 200 1840 200 {lab=vss}
N 1840 200 1840 130 {lab=vss}
N 1960 230 1960 250 {lab=xa}
N 1960 250 1990 250 {lab=xa}
N 1960 200 2020 200 {lab=vss}
N 2200 170 2200 130 {lab=vss}
N 2160 200 2080 200 {lab=vss}
N 2080 200 2080 130 {lab=vss}
N 2200 230 2200 250 {lab=xb}
N 2200 250 2230 250 {lab=xb}
N 2200 200 2260 200 {lab=vss}
N 120 220 120 200 {lab=strobe}
N 80 250 50 250 {lab=inp}
N 120 280 120 300 {lab=strobe}
N 120 250 150 250 {lab=vss}
N 420 220 420 200 {lab=strobe}
N 380 250 350 250 {lab=inn}
N 420 280 420 300 {lab=strobe}
N 420 250 450 250 {lab=vss}
N 720 220 720 200 {lab=vdda}
N 680 250 650 250 {lab=strobe}
N 720 280 720 300 {lab=tail}
N 720 250 750 250 {lab=vdda}
N 1480 300 1480 280 {lab=vss}
N 1440 330 1410 330 {lab=vss}
N 1480 360 1480 380 {lab=vss}
N 1480 330 1510 330 {lab=vss}
C {devices/iopin.sym} -350 -840 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -350 -810 0 0 {name=p2 lab=vddl}
C {devices/iopin.sym} -350 -780 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -350 -750 0 0 {name=p4 lab=strobe}
C {devices/iopin.sym} -350 -720 0 0 {name=p5 lab=inp}
C {devices/iopin.sym} -350 -690 0 0 {name=p6 lab=inn}
C {devices/iopin.sym} -350 -660 0 0 {name=p7 lab=q}
C {devices/iopin.sym} -350 -630 0 0 {name=p8 lab=qb}
C {devices/lab_pin.sym} 30 -760 0 0 {name=l1 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -700 0 0 {name=MRST_XA W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 60 -640 0 1 {name=l2 lab=xa}
C {devices/lab_pin.sym} -10 -700 0 0 {name=l3 lab=strobe}
C {devices/lab_pin.sym} 120 -700 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -700 0 0 {name=MRST_OA W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 -640 0 1 {name=l5 lab=oa}
C {devices/lab_pin.sym} 270 -700 0 0 {name=l6 lab=strobe}
C {devices/lab_pin.sym} 400 -700 0 1 {name=l7 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -700 0 1 {name=MRST_OB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -640 0 0 {name=l8 lab=ob}
C {devices/lab_pin.sym} 930 -700 0 1 {name=l9 lab=strobe}
C {devices/lab_pin.sym} 800 -700 0 0 {name=l10 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -700 0 1 {name=MRST_XB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -640 0 0 {name=l11 lab=xb}
C {devices/lab_pin.sym} 1210 -700 0 1 {name=l12 lab=strobe}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 30 -600 0 0 {name=l14 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -520 0 0 {name=MLATP_A W=2 L=0.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -400 0 0 {name=MLATN_A W=2 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -280 0 0 {name=MIN_A W=2 L=0.5 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 450 -460 0 1 {name=l15 lab=oa}
C {devices/lab_pin.sym} 450 -340 0 1 {name=l16 lab=xa}
C {devices/lab_pin.sym} 350 -520 0 0 {name=l17 lab=ob}
C {devices/lab_pin.sym} 350 -400 0 0 {name=l18 lab=ob}
C {devices/lab_pin.sym} 350 -280 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 480 -520 0 1 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 480 -280 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -520 0 1 {name=MLATP_B W=2 L=0.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -400 0 1 {name=MLATN_B W=2 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -280 0 1 {name=MIN_B W=2 L=0.5 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 750 -460 0 0 {name=l23 lab=ob}
C {devices/lab_pin.sym} 750 -340 0 0 {name=l24 lab=xb}
C {devices/lab_pin.sym} 850 -520 0 1 {name=l25 lab=oa}
C {devices/lab_pin.sym} 850 -400 0 1 {name=l26 lab=oa}
C {devices/lab_pin.sym} 850 -280 0 1 {name=l27 lab=inn}
C {devices/lab_pin.sym} 720 -520 0 0 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 630 -200 0 1 {name=l31 lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -150 0 0 {name=MTAIL W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 530 -150 0 0 {name=l32 lab=strobe}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 30 -80 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -520 0 0 {name=MBUFA_P W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -400 0 0 {name=MBUFA_N W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 1450 -460 0 1 {name=l36 lab=s}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1320 -460 0 0 {name=l38 lab=oa}
C {devices/lab_pin.sym} 1480 -520 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 1480 -400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 -520 0 0 {name=MBUFB_P W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -400 0 0 {name=MBUFB_N W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -600 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1730 -460 0 1 {name=l42 lab=r}
C {devices/lab_pin.sym} 1700 -320 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1600 -460 0 0 {name=l44 lab=ob}
C {devices/lab_pin.sym} 1760 -520 0 1 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 1760 -400 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1970 -630 0 0 {name=l47 lab=vddl}
C {devices/lab_pin.sym} 1970 -230 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -560 0 0 {name=MNORQ_PR W=2 L=0.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -440 0 0 {name=MNORQ_PQB W=2 L=0.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 -300 0 0 {name=MNORQ_R W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 -300 0 1 {name=MNORQ_QB W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2030 -500 0 1 {name=l49 lab=qm}
C {devices/lab_pin.sym} 2270 -370 0 1 {name=l50 lab=q}
C {devices/lab_pin.sym} 1930 -560 0 0 {name=l51 lab=r}
C {devices/lab_pin.sym} 1930 -440 0 0 {name=l52 lab=qb}
C {devices/lab_pin.sym} 1930 -300 0 0 {name=l53 lab=r}
C {devices/lab_pin.sym} 2310 -300 0 1 {name=l54 lab=qb}
C {devices/lab_pin.sym} 2060 -560 0 1 {name=l55 lab=vddl}
C {devices/lab_pin.sym} 2060 -440 0 1 {name=l56 lab=vddl}
C {devices/lab_pin.sym} 2060 -300 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2460 -560 0 0 {name=MNORQB_PS W=2 L=0.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2460 -440 0 0 {name=MNORQB_PQ W=2 L=0.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2460 -300 0 0 {name=MNORQB_S W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 -300 0 1 {name=MNORQB_Q W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2510 -500 0 1 {name=l59 lab=qbm}
C {devices/lab_pin.sym} 2750 -370 0 1 {name=l60 lab=qb}
C {devices/lab_pin.sym} 2410 -560 0 0 {name=l61 lab=s}
C {devices/lab_pin.sym} 2410 -440 0 0 {name=l62 lab=q}
C {devices/lab_pin.sym} 2410 -300 0 0 {name=l63 lab=s}
C {devices/lab_pin.sym} 2790 -300 0 1 {name=l64 lab=q}
C {devices/lab_pin.sym} 2540 -560 0 1 {name=l65 lab=vddl}
C {devices/lab_pin.sym} 2540 -440 0 1 {name=l66 lab=vddl}
C {devices/lab_pin.sym} 2540 -300 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2660 -300 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1330 70 0 0 {name=l69 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=MDUM_LATP W=2 L=0.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1510 -50 0 1 {name=l70 lab=vdda}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 1330 130 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 200 0 0 {name=MDUM_TAIL W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1510 250 0 1 {name=l73 lab=tail}
C {devices/lab_pin.sym} 1540 200 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 200 0 0 {name=MDUM_IN W=2 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1750 250 0 1 {name=l75 lab=tail}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1940 200 0 0 {name=MDUM_LATN_A W=2 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1990 250 0 1 {name=l77 lab=xa}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 200 0 0 {name=MDUM_LATN_B W=2 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2230 250 0 1 {name=l79 lab=xb}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 250 0 0 {name=MCOMP_A W=2 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 200 0 1 {name=l100 lab=strobe}
C {devices/lab_pin.sym} 50 250 0 0 {name=l101 lab=inp}
C {devices/lab_pin.sym} 120 300 0 1 {name=l102 lab=strobe}
C {devices/lab_pin.sym} 150 250 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 250 0 0 {name=MCOMP_B W=2 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 200 0 1 {name=l104 lab=strobe}
C {devices/lab_pin.sym} 350 250 0 0 {name=l105 lab=inn}
C {devices/lab_pin.sym} 420 300 0 1 {name=l106 lab=strobe}
C {devices/lab_pin.sym} 450 250 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 250 0 0 {name=MRST_TAIL W=1 L=0.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 200 0 1 {name=l108 lab=vdda}
C {devices/lab_pin.sym} 650 250 0 0 {name=l109 lab=strobe}
C {devices/lab_pin.sym} 720 300 0 1 {name=l110 lab=tail}
C {devices/lab_pin.sym} 750 250 0 1 {name=l111 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 330 0 0 {name=MDUM_TAIL_RAIL W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 280 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1410 330 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1480 380 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1510 330 0 1 {name=l115 lab=vss}
