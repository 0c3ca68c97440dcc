v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -350 -1020 0 0 0.6 0.6 {}
T {Ports} -350 -900 0 0 0.4 0.4 {}
T {Core} 0 -900 0 0 0.4 0.4 {}
T {Sink bias buffer} 600 -900 0 0 0.4 0.4 {}
T {Sink gates take nbias rather than core_gate.} 600 -860 0 0 0.25 0.25 {}
T {Only the resistor string pulls core_gate down.} 600 -835 0 0 0.25 0.25 {}
T {Gate lines} 1100 -900 0 0 0.4 0.4 {}
T {Start-up} 2100 -900 0 0 0.4 0.4 {}
T {XMS4 holds sense low during a supply ramp.} 2100 -860 0 0 0.25 0.25 {}
T {Without it the core can stay off at ss_cold.} 2100 -835 0 0 0.25 0.25 {}
T {Power-down} 600 -420 0 0 0.4 0.4 {}
T {Release timer} 2000 -440 0 0 0.4 0.4 {}
T {XMT2 clears the timer at once in power-down,} 2600 -460 0 0 0.25 0.25 {}
T {so a short pd pulse still gives a full release.} 2600 -435 0 0 0.25 0.25 {}
T {Replica gate switch} 100 260 0 0 0.4 0.4 {}
T {XMG2 discharges the replica sink gates slowly,} 100 300 0 0 0.25 0.25 {}
T {so the release devices open before the replicas stop.} 100 325 0 0 0.25 0.25 {}
T {Replicas} 700 260 0 0 0.4 0.4 {}
T {48 times the line current, 96 times for vbn.} 700 300 0 0 0.25 0.25 {}
T {XMRN3 and XMRN6 have two sink fingers more than the diodes to make up for the drop on the enable switches.} 700 325 0 0 0.25 0.25 {}
T {Release devices} 2450 260 0 0 0.4 0.4 {}
T {XMREL_VBP releases the tail line vbp.} 2450 680 0 0 0.25 0.25 {}
T {Row model: one generator drives the lines of a row of 32 columns,} 2450 705 0 0 0.25 0.25 {}
T {3.2 pF on vbp, 5.2 pF on vbn and 2.6 pF on each cascode line.} 2450 730 0 0 0.25 0.25 {}
N 60 -820 80 -820 {lab=vdda}
N 80 -820 100 -820 {lab=vdda}
N 100 -820 320 -820 {lab=vdda}
N 320 -820 340 -820 {lab=vdda}
N 100 -790 100 -820 {lab=vdda}
N 100 -760 80 -760 {lab=vdda}
N 80 -760 80 -820 {lab=vdda}
N 320 -790 320 -820 {lab=vdda}
N 320 -760 340 -760 {lab=vdda}
N 340 -760 340 -820 {lab=vdda}
N 140 -760 210 -760 {lab=core_pgate}
N 210 -760 280 -760 {lab=core_pgate}
N 210 -760 210 -700 {lab=core_pgate}
N 210 -700 320 -700 {lab=core_pgate}
N 320 -730 320 -700 {lab=core_pgate}
N 320 -700 320 -680 {lab=core_pgate}
N 320 -680 320 -650 {lab=core_pgate}
N 320 -680 360 -680 {lab=core_pgate}
N 100 -730 100 -700 {lab=core_drive}
N 100 -700 100 -660 {lab=core_drive}
N 100 -660 100 -590 {lab=core_drive}
N 60 -700 100 -700 {lab=core_drive}
N 100 -660 180 -660 {lab=core_drive}
N 180 -660 180 -620 {lab=core_drive}
N 180 -620 280 -620 {lab=core_drive}
N 320 -620 340 -620 {lab=vss}
N 320 -590 320 -540 {lab=core_gate}
N 320 -540 320 -510 {lab=core_gate}
N 320 -510 320 -490 {lab=core_gate}
N 320 -510 360 -510 {lab=core_gate}
N 140 -560 240 -560 {lab=core_gate}
N 240 -560 240 -540 {lab=core_gate}
N 240 -540 320 -540 {lab=core_gate}
N 100 -530 100 -500 {lab=vss}
N 100 -560 80 -560 {lab=vss}
N 80 -560 80 -500 {lab=vss}
N 60 -500 80 -500 {lab=vss}
N 80 -500 100 -500 {lab=vss}
N 320 -430 320 -410 {lab=core_r1}
N 320 -410 320 -390 {lab=core_r1}
N 320 -410 350 -410 {lab=core_r1}
N 320 -330 320 -310 {lab=core_r2}
N 320 -310 320 -290 {lab=core_r2}
N 320 -310 350 -310 {lab=core_r2}
N 320 -230 320 -210 {lab=core_r3}
N 320 -210 320 -190 {lab=core_r3}
N 320 -210 350 -210 {lab=core_r3}
N 320 -130 320 -110 {lab=core_r4}
N 320 -110 320 -90 {lab=core_r4}
N 320 -110 350 -110 {lab=core_r4}
N 320 -30 320 -10 {lab=core_r5}
N 320 -10 320 10 {lab=core_r5}
N 320 -10 350 -10 {lab=core_r5}
N 320 70 320 90 {lab=core_r6}
N 320 90 320 110 {lab=core_r6}
N 320 90 350 90 {lab=core_r6}
N 320 170 320 200 {lab=vss}
N 300 -460 280 -460 {lab=vss}
N 300 -360 280 -360 {lab=vss}
N 300 -260 280 -260 {lab=vss}
N 300 -160 280 -160 {lab=vss}
N 300 -60 280 -60 {lab=vss}
N 300 40 280 40 {lab=vss}
N 300 140 280 140 {lab=vss}
N 280 -460 280 -360 {lab=vss}
N 280 -360 280 -260 {lab=vss}
N 280 -260 280 -160 {lab=vss}
N 280 -160 280 -60 {lab=vss}
N 280 -60 280 40 {lab=vss}
N 280 40 280 140 {lab=vss}
N 280 140 280 200 {lab=vss}
N 250 200 280 200 {lab=vss}
N 280 200 320 200 {lab=vss}
N 320 200 460 200 {lab=vss}
N 460 200 500 200 {lab=vss}
N 500 110 500 90 {lab=vss}
N 500 90 460 90 {lab=vss}
N 460 90 460 140 {lab=vss}
N 480 140 460 140 {lab=vss}
N 460 140 460 200 {lab=vss}
N 500 170 500 200 {lab=vss}
N 720 -730 720 -760 {lab=vdda}
N 720 -760 760 -760 {lab=vdda}
N 640 -700 680 -700 {lab=core_drive}
N 720 -700 750 -700 {lab=vss}
N 720 -670 720 -650 {lab=nbias}
N 720 -650 720 -620 {lab=nbias}
N 720 -620 720 -610 {lab=nbias}
N 660 -650 720 -650 {lab=nbias}
N 660 -650 660 -580 {lab=nbias}
N 660 -580 680 -580 {lab=nbias}
N 720 -620 780 -620 {lab=nbias}
N 720 -550 720 -520 {lab=vss}
N 720 -580 740 -580 {lab=vss}
N 740 -580 740 -520 {lab=vss}
N 700 -520 720 -520 {lab=vss}
N 720 -520 740 -520 {lab=vss}
N 740 -520 840 -520 {lab=vss}
N 840 -520 900 -520 {lab=vss}
N 900 -520 920 -520 {lab=vss}
N 900 -610 900 -630 {lab=vss}
N 900 -630 920 -630 {lab=vss}
N 920 -630 920 -580 {lab=vss}
N 900 -580 920 -580 {lab=vss}
N 920 -580 920 -520 {lab=vss}
N 900 -550 900 -520 {lab=vss}
N 860 -580 840 -580 {lab=vss}
N 840 -580 840 -520 {lab=vss}
N 1160 -780 1220 -780 {lab=vdda}
N 1220 -780 1240 -780 {lab=vdda}
N 1240 -780 1420 -780 {lab=vdda}
N 1420 -780 1440 -780 {lab=vdda}
N 1440 -780 1620 -780 {lab=vdda}
N 1620 -780 1640 -780 {lab=vdda}
N 1640 -780 1820 -780 {lab=vdda}
N 1820 -780 1840 -780 {lab=vdda}
N 1160 -540 1220 -540 {lab=vss}
N 1220 -540 1240 -540 {lab=vss}
N 1240 -540 1420 -540 {lab=vss}
N 1420 -540 1440 -540 {lab=vss}
N 1440 -540 1620 -540 {lab=vss}
N 1620 -540 1640 -540 {lab=vss}
N 1640 -540 1820 -540 {lab=vss}
N 1820 -540 1840 -540 {lab=vss}
N 1220 -750 1220 -780 {lab=vdda}
N 1220 -720 1240 -720 {lab=vdda}
N 1240 -720 1240 -780 {lab=vdda}
N 1220 -570 1220 -540 {lab=vss}
N 1220 -600 1240 -600 {lab=vss}
N 1240 -600 1240 -540 {lab=vss}
N 1220 -690 1220 -670 {lab=vbp}
N 1220 -670 1220 -650 {lab=vbp}
N 1220 -650 1220 -630 {lab=vbp}
N 1180 -720 1160 -720 {lab=vbp}
N 1160 -720 1160 -670 {lab=vbp}
N 1160 -670 1220 -670 {lab=vbp}
N 1220 -650 1270 -650 {lab=vbp}
N 1180 -600 1150 -600 {lab=nbias}
N 1420 -750 1420 -780 {lab=vdda}
N 1420 -720 1440 -720 {lab=vdda}
N 1440 -720 1440 -780 {lab=vdda}
N 1420 -570 1420 -540 {lab=vss}
N 1420 -600 1440 -600 {lab=vss}
N 1440 -600 1440 -540 {lab=vss}
N 1380 -720 1350 -720 {lab=vbp}
N 1420 -690 1420 -670 {lab=vbn}
N 1420 -670 1420 -650 {lab=vbn}
N 1420 -650 1420 -630 {lab=vbn}
N 1380 -600 1360 -600 {lab=vbn}
N 1360 -600 1360 -650 {lab=vbn}
N 1360 -650 1420 -650 {lab=vbn}
N 1420 -670 1470 -670 {lab=vbn}
N 1620 -750 1620 -780 {lab=vdda}
N 1620 -720 1640 -720 {lab=vdda}
N 1640 -720 1640 -780 {lab=vdda}
N 1620 -570 1620 -540 {lab=vss}
N 1620 -600 1640 -600 {lab=vss}
N 1640 -600 1640 -540 {lab=vss}
N 1580 -720 1550 -720 {lab=vbp}
N 1620 -690 1620 -670 {lab=vcasn}
N 1620 -670 1620 -650 {lab=vcasn}
N 1620 -650 1620 -630 {lab=vcasn}
N 1580 -600 1560 -600 {lab=vcasn}
N 1560 -600 1560 -650 {lab=vcasn}
N 1560 -650 1620 -650 {lab=vcasn}
N 1620 -670 1670 -670 {lab=vcasn}
N 1820 -750 1820 -780 {lab=vdda}
N 1820 -720 1840 -720 {lab=vdda}
N 1840 -720 1840 -780 {lab=vdda}
N 1820 -570 1820 -540 {lab=vss}
N 1820 -600 1840 -600 {lab=vss}
N 1840 -600 1840 -540 {lab=vss}
N 1820 -690 1820 -670 {lab=vcasp}
N 1820 -670 1820 -650 {lab=vcasp}
N 1820 -650 1820 -630 {lab=vcasp}
N 1780 -720 1760 -720 {lab=vcasp}
N 1760 -720 1760 -670 {lab=vcasp}
N 1760 -670 1820 -670 {lab=vcasp}
N 1820 -650 1870 -650 {lab=vcasp}
N 1780 -600 1750 -600 {lab=nbias}
N 2220 -750 2220 -780 {lab=vdda}
N 2220 -720 2240 -720 {lab=vdda}
N 2240 -720 2240 -780 {lab=vdda}
N 2200 -780 2220 -780 {lab=vdda}
N 2220 -780 2240 -780 {lab=vdda}
N 2180 -720 2150 -720 {lab=core_pgate}
N 2180 -600 2150 -600 {lab=pd}
N 2220 -570 2220 -540 {lab=vss}
N 2220 -600 2240 -600 {lab=vss}
N 2240 -600 2240 -540 {lab=vss}
N 2200 -540 2220 -540 {lab=vss}
N 2220 -540 2240 -540 {lab=vss}
N 2220 -690 2220 -660 {lab=sense}
N 2220 -660 2220 -630 {lab=sense}
N 2220 -660 2300 -660 {lab=sense}
N 2300 -660 2380 -660 {lab=sense}
N 2300 -660 2300 -600 {lab=sense}
N 2300 -600 2300 -540 {lab=sense}
N 2300 -540 2380 -540 {lab=sense}
N 2300 -600 2340 -600 {lab=sense}
N 2420 -690 2420 -710 {lab=pdb}
N 2420 -710 2470 -710 {lab=pdb}
N 2420 -660 2450 -660 {lab=vdda}
N 2420 -630 2470 -630 {lab=core_drive}
N 2420 -570 2460 -570 {lab=vss}
N 2460 -570 2460 -540 {lab=vss}
N 2420 -540 2460 -540 {lab=vss}
N 2460 -540 2460 -490 {lab=vss}
N 2420 -510 2420 -490 {lab=vss}
N 2420 -490 2460 -490 {lab=vss}
N 2460 -490 2490 -490 {lab=vss}
N 680 -260 660 -260 {lab=pd}
N 660 -260 660 -180 {lab=pd}
N 660 -180 660 -100 {lab=pd}
N 660 -100 680 -100 {lab=pd}
N 620 -180 660 -180 {lab=pd}
N 720 -230 720 -180 {lab=pdb}
N 720 -180 720 -130 {lab=pdb}
N 720 -180 780 -180 {lab=pdb}
N 720 -290 720 -320 {lab=vdda}
N 720 -260 740 -260 {lab=vdda}
N 740 -260 740 -320 {lab=vdda}
N 720 -70 720 -40 {lab=vss}
N 720 -100 740 -100 {lab=vss}
N 740 -100 740 -40 {lab=vss}
N 970 -290 970 -320 {lab=vdda}
N 970 -260 990 -260 {lab=vdda}
N 990 -260 990 -320 {lab=vdda}
N 930 -260 900 -260 {lab=pdb}
N 970 -230 970 -210 {lab=vbp}
N 970 -210 1010 -210 {lab=vbp}
N 1170 -290 1170 -320 {lab=vdda}
N 1170 -260 1190 -260 {lab=vdda}
N 1190 -260 1190 -320 {lab=vdda}
N 1130 -260 1100 -260 {lab=pdb}
N 1170 -230 1170 -210 {lab=vcasp}
N 1170 -210 1210 -210 {lab=vcasp}
N 700 -320 720 -320 {lab=vdda}
N 720 -320 740 -320 {lab=vdda}
N 740 -320 970 -320 {lab=vdda}
N 970 -320 990 -320 {lab=vdda}
N 990 -320 1170 -320 {lab=vdda}
N 1170 -320 1190 -320 {lab=vdda}
N 1370 -130 1370 -160 {lab=core_drive}
N 1370 -160 1410 -160 {lab=core_drive}
N 1330 -100 1300 -100 {lab=pd}
N 1370 -70 1370 -40 {lab=vss}
N 1370 -100 1390 -100 {lab=vss}
N 1390 -100 1390 -40 {lab=vss}
N 1570 -130 1570 -160 {lab=vbn}
N 1570 -160 1610 -160 {lab=vbn}
N 1530 -100 1500 -100 {lab=pd}
N 1570 -70 1570 -40 {lab=vss}
N 1570 -100 1590 -100 {lab=vss}
N 1590 -100 1590 -40 {lab=vss}
N 1770 -130 1770 -160 {lab=vcasn}
N 1770 -160 1810 -160 {lab=vcasn}
N 1730 -100 1700 -100 {lab=pd}
N 1770 -70 1770 -40 {lab=vss}
N 1770 -100 1790 -100 {lab=vss}
N 1790 -100 1790 -40 {lab=vss}
N 700 -40 720 -40 {lab=vss}
N 720 -40 740 -40 {lab=vss}
N 740 -40 1370 -40 {lab=vss}
N 1370 -40 1390 -40 {lab=vss}
N 1390 -40 1570 -40 {lab=vss}
N 1570 -40 1590 -40 {lab=vss}
N 1590 -40 1770 -40 {lab=vss}
N 1770 -40 1790 -40 {lab=vss}
N 2040 -360 2100 -360 {lab=pdb}
N 2100 -360 2100 -330 {lab=pdb}
N 2100 -270 2100 -250 {lab=timer_r1}
N 2100 -250 2100 -230 {lab=timer_r1}
N 2100 -250 2140 -250 {lab=timer_r1}
N 2100 -170 2100 -150 {lab=timer_r2}
N 2100 -150 2100 -130 {lab=timer_r2}
N 2100 -150 2140 -150 {lab=timer_r2}
N 2100 -70 2100 -50 {lab=timer_r3}
N 2100 -50 2100 -30 {lab=timer_r3}
N 2100 -50 2140 -50 {lab=timer_r3}
N 2100 30 2100 80 {lab=timer_r4}
N 2100 80 2400 80 {lab=timer_r4}
N 2400 80 2400 50 {lab=timer_r4}
N 2400 50 2400 30 {lab=timer_r4}
N 2360 50 2400 50 {lab=timer_r4}
N 2400 -30 2400 -50 {lab=timer_r5}
N 2400 -50 2400 -70 {lab=timer_r5}
N 2360 -50 2400 -50 {lab=timer_r5}
N 2400 -130 2400 -150 {lab=timer_r6}
N 2400 -150 2400 -170 {lab=timer_r6}
N 2360 -150 2400 -150 {lab=timer_r6}
N 2400 -230 2400 -250 {lab=timer_r7}
N 2400 -250 2400 -270 {lab=timer_r7}
N 2360 -250 2400 -250 {lab=timer_r7}
N 2400 -330 2400 -360 {lab=timer}
N 2360 -360 2400 -360 {lab=timer}
N 2400 -360 2580 -360 {lab=timer}
N 2580 -360 2720 -360 {lab=timer}
N 2720 -360 2900 -360 {lab=timer}
N 2080 -300 2060 -300 {lab=vss}
N 2080 -200 2060 -200 {lab=vss}
N 2080 -100 2060 -100 {lab=vss}
N 2080 0 2060 0 {lab=vss}
N 2060 -300 2060 -200 {lab=vss}
N 2060 -200 2060 -100 {lab=vss}
N 2060 -100 2060 0 {lab=vss}
N 2060 0 2060 140 {lab=vss}
N 2420 -300 2440 -300 {lab=vss}
N 2420 -200 2440 -200 {lab=vss}
N 2420 -100 2440 -100 {lab=vss}
N 2420 0 2440 0 {lab=vss}
N 2440 -300 2440 -200 {lab=vss}
N 2440 -200 2440 -100 {lab=vss}
N 2440 -100 2440 0 {lab=vss}
N 2440 0 2440 140 {lab=vss}
N 1900 140 1940 140 {lab=vss}
N 1940 140 2060 140 {lab=vss}
N 2060 140 2440 140 {lab=vss}
N 2440 140 2470 140 {lab=vss}
N 1940 10 1940 -10 {lab=vss}
N 1940 -10 1900 -10 {lab=vss}
N 1900 -10 1900 40 {lab=vss}
N 1920 40 1900 40 {lab=vss}
N 1900 40 1900 140 {lab=vss}
N 1940 70 1940 140 {lab=vss}
N 2580 -330 2580 -360 {lab=timer}
N 2620 -300 2650 -300 {lab=pd}
N 2580 -270 2580 -240 {lab=vss}
N 2580 -300 2560 -300 {lab=vss}
N 2560 -300 2560 -240 {lab=vss}
N 2560 -240 2580 -240 {lab=vss}
N 2580 -240 2610 -240 {lab=vss}
N 2740 -280 2720 -280 {lab=timer}
N 2720 -280 2720 -360 {lab=timer}
N 2780 -310 2780 -330 {lab=vss}
N 2780 -330 2800 -330 {lab=vss}
N 2800 -330 2800 -280 {lab=vss}
N 2780 -280 2800 -280 {lab=vss}
N 2800 -280 2800 -220 {lab=vss}
N 2780 -250 2780 -220 {lab=vss}
N 2780 -220 2800 -220 {lab=vss}
N 2800 -220 2850 -220 {lab=vss}
N 2780 -130 2780 -150 {lab=vss}
N 2780 -150 2800 -150 {lab=vss}
N 2800 -150 2800 -100 {lab=vss}
N 2780 -100 2800 -100 {lab=vss}
N 2800 -100 2800 -40 {lab=vss}
N 2780 -70 2780 -40 {lab=vss}
N 2740 -100 2720 -100 {lab=vss}
N 2720 -100 2720 -40 {lab=vss}
N 2720 -40 2780 -40 {lab=vss}
N 2780 -40 2800 -40 {lab=vss}
N 2800 -40 2830 -40 {lab=vss}
N 2900 -360 2900 -100 {lab=timer}
N 2900 -100 2920 -100 {lab=timer}
N 2940 -160 2920 -160 {lab=timer}
N 2920 -160 2920 -100 {lab=timer}
N 2920 -100 2920 -40 {lab=timer}
N 2920 -40 2940 -40 {lab=timer}
N 2980 -130 2980 -100 {lab=release}
N 2980 -100 2980 -70 {lab=release}
N 2980 -100 3120 -100 {lab=release}
N 3120 -100 3200 -100 {lab=release}
N 3120 -100 3120 -130 {lab=release}
N 3120 -130 3150 -130 {lab=release}
N 3220 -160 3200 -160 {lab=release}
N 3200 -160 3200 -100 {lab=release}
N 3200 -100 3200 -40 {lab=release}
N 3200 -40 3220 -40 {lab=release}
N 3260 -130 3260 -100 {lab=releaseb}
N 3260 -100 3260 -70 {lab=releaseb}
N 3260 -100 3320 -100 {lab=releaseb}
N 2980 -190 2980 -220 {lab=vdda}
N 2980 -160 3000 -160 {lab=vdda}
N 3000 -160 3000 -220 {lab=vdda}
N 3260 -190 3260 -220 {lab=vdda}
N 3260 -160 3280 -160 {lab=vdda}
N 3280 -160 3280 -220 {lab=vdda}
N 2980 -220 3000 -220 {lab=vdda}
N 3000 -220 3260 -220 {lab=vdda}
N 3260 -220 3280 -220 {lab=vdda}
N 3280 -220 3310 -220 {lab=vdda}
N 2980 -10 2980 20 {lab=vss}
N 2980 -40 3000 -40 {lab=vss}
N 3000 -40 3000 20 {lab=vss}
N 3260 -10 3260 20 {lab=vss}
N 3260 -40 3280 -40 {lab=vss}
N 3280 -40 3280 20 {lab=vss}
N 2980 20 3000 20 {lab=vss}
N 3000 20 3260 20 {lab=vss}
N 3260 20 3280 20 {lab=vss}
N 3280 20 3310 20 {lab=vss}
N 220 450 220 420 {lab=replica_ngate}
N 220 420 470 420 {lab=replica_ngate}
N 470 450 470 420 {lab=replica_ngate}
N 470 420 520 420 {lab=replica_ngate}
N 180 480 150 480 {lab=release}
N 220 480 250 480 {lab=vss}
N 220 510 220 540 {lab=nbias}
N 220 540 260 540 {lab=nbias}
N 430 480 400 480 {lab=releaseb}
N 470 510 470 540 {lab=vss}
N 470 480 490 480 {lab=vss}
N 490 480 490 540 {lab=vss}
N 470 540 490 540 {lab=vss}
N 450 540 470 540 {lab=vss}
N 760 360 820 360 {lab=vdda}
N 820 360 840 360 {lab=vdda}
N 840 360 1120 360 {lab=vdda}
N 1120 360 1140 360 {lab=vdda}
N 1140 360 1420 360 {lab=vdda}
N 1420 360 1440 360 {lab=vdda}
N 1440 360 1720 360 {lab=vdda}
N 1720 360 1740 360 {lab=vdda}
N 1740 360 1910 360 {lab=vdda}
N 1910 360 1970 360 {lab=vdda}
N 1970 360 1990 360 {lab=vdda}
N 1990 360 2110 360 {lab=vdda}
N 2110 360 2170 360 {lab=vdda}
N 2170 360 2190 360 {lab=vdda}
N 760 740 820 740 {lab=vss}
N 820 740 840 740 {lab=vss}
N 840 740 1120 740 {lab=vss}
N 1120 740 1140 740 {lab=vss}
N 1140 740 1420 740 {lab=vss}
N 1420 740 1440 740 {lab=vss}
N 1440 740 1720 740 {lab=vss}
N 1720 740 1740 740 {lab=vss}
N 1740 740 1910 740 {lab=vss}
N 1910 740 1970 740 {lab=vss}
N 1970 740 1990 740 {lab=vss}
N 1990 740 2110 740 {lab=vss}
N 2110 740 2170 740 {lab=vss}
N 2170 740 2190 740 {lab=vss}
N 820 390 820 360 {lab=vdda}
N 820 420 840 420 {lab=vdda}
N 840 420 840 360 {lab=vdda}
N 780 420 760 420 {lab=replica_vbp}
N 760 420 760 480 {lab=replica_vbp}
N 760 480 820 480 {lab=replica_vbp}
N 820 450 820 480 {lab=replica_vbp}
N 820 480 820 500 {lab=replica_vbp}
N 820 500 820 530 {lab=replica_vbp}
N 820 500 870 500 {lab=replica_vbp}
N 780 560 750 560 {lab=pdb}
N 820 560 850 560 {lab=vss}
N 820 590 820 620 {lab=replica_vbp_sink}
N 820 620 820 650 {lab=replica_vbp_sink}
N 820 620 870 620 {lab=replica_vbp_sink}
N 780 680 750 680 {lab=replica_ngate}
N 820 710 820 740 {lab=vss}
N 820 680 840 680 {lab=vss}
N 840 680 840 740 {lab=vss}
N 1120 390 1120 360 {lab=vdda}
N 1120 420 1140 420 {lab=vdda}
N 1140 420 1140 360 {lab=vdda}
N 1080 420 1050 420 {lab=replica_vbp}
N 1120 450 1120 560 {lab=replica_vbn}
N 1120 560 1120 620 {lab=replica_vbn}
N 1120 620 1120 650 {lab=replica_vbn}
N 1120 560 1170 560 {lab=replica_vbn}
N 1080 680 1060 680 {lab=replica_vbn}
N 1060 680 1060 620 {lab=replica_vbn}
N 1060 620 1120 620 {lab=replica_vbn}
N 1120 710 1120 740 {lab=vss}
N 1120 680 1140 680 {lab=vss}
N 1140 680 1140 740 {lab=vss}
N 1420 390 1420 360 {lab=vdda}
N 1420 420 1440 420 {lab=vdda}
N 1440 420 1440 360 {lab=vdda}
N 1380 420 1350 420 {lab=replica_vbp}
N 1420 450 1420 560 {lab=replica_vcasn}
N 1420 560 1420 620 {lab=replica_vcasn}
N 1420 620 1420 650 {lab=replica_vcasn}
N 1420 560 1470 560 {lab=replica_vcasn}
N 1380 680 1360 680 {lab=replica_vcasn}
N 1360 680 1360 620 {lab=replica_vcasn}
N 1360 620 1420 620 {lab=replica_vcasn}
N 1420 710 1420 740 {lab=vss}
N 1420 680 1440 680 {lab=vss}
N 1440 680 1440 740 {lab=vss}
N 1720 390 1720 360 {lab=vdda}
N 1720 420 1740 420 {lab=vdda}
N 1740 420 1740 360 {lab=vdda}
N 1680 420 1660 420 {lab=replica_vcasp}
N 1660 420 1660 480 {lab=replica_vcasp}
N 1660 480 1720 480 {lab=replica_vcasp}
N 1720 450 1720 480 {lab=replica_vcasp}
N 1720 480 1720 500 {lab=replica_vcasp}
N 1720 500 1720 530 {lab=replica_vcasp}
N 1720 500 1770 500 {lab=replica_vcasp}
N 1680 560 1650 560 {lab=pdb}
N 1720 560 1750 560 {lab=vss}
N 1720 590 1720 620 {lab=replica_vcasp_sink}
N 1720 620 1720 650 {lab=replica_vcasp_sink}
N 1720 620 1770 620 {lab=replica_vcasp_sink}
N 1680 680 1650 680 {lab=replica_ngate}
N 1720 710 1720 740 {lab=vss}
N 1720 680 1740 680 {lab=vss}
N 1740 680 1740 740 {lab=vss}
N 1970 650 1970 630 {lab=vss}
N 1970 630 1990 630 {lab=vss}
N 1990 630 1990 680 {lab=vss}
N 1970 680 1990 680 {lab=vss}
N 1990 680 1990 740 {lab=vss}
N 1970 710 1970 740 {lab=vss}
N 1930 680 1910 680 {lab=vss}
N 1910 680 1910 740 {lab=vss}
N 2170 650 2170 630 {lab=vss}
N 2170 630 2190 630 {lab=vss}
N 2190 630 2190 680 {lab=vss}
N 2170 680 2190 680 {lab=vss}
N 2190 680 2190 740 {lab=vss}
N 2170 710 2170 740 {lab=vss}
N 2130 680 2110 680 {lab=vss}
N 2110 680 2110 740 {lab=vss}
N 1970 390 1970 360 {lab=vdda}
N 1970 450 1970 470 {lab=vdda}
N 1970 470 1990 470 {lab=vdda}
N 1990 470 1990 420 {lab=vdda}
N 1970 420 1990 420 {lab=vdda}
N 1990 420 1990 360 {lab=vdda}
N 1930 420 1910 420 {lab=vdda}
N 1910 420 1910 360 {lab=vdda}
N 2170 390 2170 360 {lab=vdda}
N 2170 450 2170 470 {lab=vdda}
N 2170 470 2190 470 {lab=vdda}
N 2190 470 2190 420 {lab=vdda}
N 2170 420 2190 420 {lab=vdda}
N 2190 420 2190 360 {lab=vdda}
N 2130 420 2110 420 {lab=vdda}
N 2110 420 2110 360 {lab=vdda}
N 2570 530 2570 510 {lab=replica_vbp}
N 2570 510 2510 510 {lab=replica_vbp}
N 2570 590 2570 610 {lab=vbp}
N 2570 610 2510 610 {lab=vbp}
N 2530 560 2500 560 {lab=releaseb}
N 2570 560 2600 560 {lab=vdda}
N 2870 530 2870 510 {lab=vbn}
N 2870 510 2810 510 {lab=vbn}
N 2870 590 2870 610 {lab=replica_vbn}
N 2870 610 2810 610 {lab=replica_vbn}
N 2830 560 2800 560 {lab=release}
N 2870 560 2900 560 {lab=vss}
N 3170 530 3170 510 {lab=vcasn}
N 3170 510 3110 510 {lab=vcasn}
N 3170 590 3170 610 {lab=replica_vcasn}
N 3170 610 3110 610 {lab=replica_vcasn}
N 3130 560 3100 560 {lab=release}
N 3170 560 3200 560 {lab=vss}
N 3470 530 3470 510 {lab=replica_vcasp}
N 3470 510 3410 510 {lab=replica_vcasp}
N 3470 590 3470 610 {lab=vcasp}
N 3470 610 3410 610 {lab=vcasp}
N 3430 560 3400 560 {lab=releaseb}
N 3470 560 3500 560 {lab=vdda}
C {devices/iopin.sym} -350 -840 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -350 -810 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -350 -780 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -350 -750 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -350 -720 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -350 -690 0 0 {name=p6 lab=vcasn}
C {devices/iopin.sym} -350 -660 0 0 {name=p7 lab=vcasp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -760 0 1 {name=MP1 W=2 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -760 0 0 {name=MP2 W=2 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -560 0 1 {name=MN1 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -620 0 0 {name=MN2 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 320 -460 0 0 {name=R1 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 320 -360 0 0 {name=R2 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 320 -260 0 0 {name=R3 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 320 -160 0 0 {name=R4 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 320 -60 0 0 {name=R5 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 320 40 0 0 {name=R6 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 320 140 0 0 {name=R7 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 500 140 0 0 {name=R_DUMMY W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 60 -820 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 60 -700 0 0 {name=l2 lab=core_drive}
C {devices/lab_pin.sym} 360 -680 0 1 {name=l3 lab=core_pgate}
C {devices/lab_pin.sym} 340 -620 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 60 -500 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 360 -510 0 1 {name=l6 lab=core_gate}
C {devices/lab_pin.sym} 350 -410 0 1 {name=l7 lab=core_r1}
C {devices/lab_pin.sym} 350 -310 0 1 {name=l8 lab=core_r2}
C {devices/lab_pin.sym} 350 -210 0 1 {name=l9 lab=core_r3}
C {devices/lab_pin.sym} 350 -110 0 1 {name=l10 lab=core_r4}
C {devices/lab_pin.sym} 350 -10 0 1 {name=l11 lab=core_r5}
C {devices/lab_pin.sym} 350 90 0 1 {name=l12 lab=core_r6}
C {devices/lab_pin.sym} 250 200 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -700 0 0 {name=MB1 W=2 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -580 0 0 {name=MB2 W=2 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -580 0 0 {name=MB2_DUMMY W=2 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 760 -760 0 1 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 640 -700 0 0 {name=l15 lab=core_drive}
C {devices/lab_pin.sym} 750 -700 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 780 -620 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 700 -520 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -720 0 0 {name=MP3 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -600 0 0 {name=MN3 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -720 0 0 {name=MP4 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -600 0 0 {name=MN4 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -720 0 0 {name=MP5 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -600 0 0 {name=MN5 W=2 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -720 0 0 {name=MP6 W=2 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -600 0 0 {name=MN6 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -780 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 1160 -540 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1150 -600 0 0 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 1270 -650 0 1 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1350 -720 0 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 1470 -670 0 1 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 1550 -720 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 1670 -670 0 1 {name=l26 lab=vcasn}
C {devices/lab_pin.sym} 1750 -600 0 0 {name=l27 lab=nbias}
C {devices/lab_pin.sym} 1870 -650 0 1 {name=l28 lab=vcasp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -720 0 0 {name=MS1 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -600 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -660 0 0 {name=MS3 W=0.5 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -540 0 0 {name=MS4 W=2 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -780 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 2150 -720 0 0 {name=l30 lab=core_pgate}
C {devices/lab_pin.sym} 2150 -600 0 0 {name=l31 lab=pd}
C {devices/lab_pin.sym} 2200 -540 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 2340 -600 0 1 {name=l33 lab=sense}
C {devices/lab_pin.sym} 2470 -710 0 1 {name=l34 lab=pdb}
C {devices/lab_pin.sym} 2450 -660 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 2470 -630 0 1 {name=l36 lab=core_drive}
C {devices/lab_pin.sym} 2490 -490 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -260 0 0 {name=MI2 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -100 0 0 {name=MI1 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 950 -260 0 0 {name=MD2 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1150 -260 0 0 {name=MD5 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1350 -100 0 0 {name=MD1 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 -100 0 0 {name=MD3 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1750 -100 0 0 {name=MD4 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l38 lab=pd}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l39 lab=pdb}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 900 -260 0 0 {name=l42 lab=pdb}
C {devices/lab_pin.sym} 1010 -210 0 1 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 1100 -260 0 0 {name=l44 lab=pdb}
C {devices/lab_pin.sym} 1210 -210 0 1 {name=l45 lab=vcasp}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l46 lab=pd}
C {devices/lab_pin.sym} 1410 -160 0 1 {name=l47 lab=core_drive}
C {devices/lab_pin.sym} 1500 -100 0 0 {name=l48 lab=pd}
C {devices/lab_pin.sym} 1610 -160 0 1 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 1700 -100 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} 1810 -160 0 1 {name=l51 lab=vcasn}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 -300 0 0 {name=RT1 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 -200 0 0 {name=RT2 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 -100 0 0 {name=RT3 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 0 0 0 {name=RT4 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 0 2 0 {name=RT5 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 -100 2 0 {name=RT6 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 -200 2 0 {name=RT7 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 -300 2 0 {name=RT8 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1940 40 0 0 {name=RT_DUMMY W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -300 0 1 {name=MT2 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2760 -280 0 0 {name=MT1 W=5.5 L=5 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2760 -100 0 0 {name=MT1_DUMMY W=5.5 L=5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2960 -160 0 0 {name=MT4 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2960 -40 0 0 {name=MT3 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 -160 0 0 {name=MT6 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3240 -40 0 0 {name=MT5 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -360 0 0 {name=l52 lab=pdb}
C {devices/lab_pin.sym} 2140 -250 0 1 {name=l53 lab=timer_r1}
C {devices/lab_pin.sym} 2140 -150 0 1 {name=l54 lab=timer_r2}
C {devices/lab_pin.sym} 2140 -50 0 1 {name=l55 lab=timer_r3}
C {devices/lab_pin.sym} 2360 50 0 0 {name=l56 lab=timer_r4}
C {devices/lab_pin.sym} 2360 -50 0 0 {name=l57 lab=timer_r5}
C {devices/lab_pin.sym} 2360 -150 0 0 {name=l58 lab=timer_r6}
C {devices/lab_pin.sym} 2360 -250 0 0 {name=l59 lab=timer_r7}
C {devices/lab_pin.sym} 2470 140 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 2360 -360 0 0 {name=l61 lab=timer}
C {devices/lab_pin.sym} 2650 -300 0 1 {name=l62 lab=pd}
C {devices/lab_pin.sym} 2610 -240 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2850 -220 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2830 -40 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 3150 -130 0 1 {name=l66 lab=release}
C {devices/lab_pin.sym} 3320 -100 0 1 {name=l67 lab=releaseb}
C {devices/lab_pin.sym} 3310 -220 0 1 {name=l68 lab=vdda}
C {devices/lab_pin.sym} 3310 20 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 480 0 0 {name=MG1 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 480 0 0 {name=MG2 W=0.5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 420 0 1 {name=l70 lab=replica_ngate}
C {devices/lab_pin.sym} 150 480 0 0 {name=l71 lab=release}
C {devices/lab_pin.sym} 250 480 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 260 540 0 1 {name=l73 lab=nbias}
C {devices/lab_pin.sym} 400 480 0 0 {name=l74 lab=releaseb}
C {devices/lab_pin.sym} 450 540 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 420 0 0 {name=MRP3 W=2 L=1 nf=1 mult=48 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 560 0 0 {name=MRE3 W=2 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 680 0 0 {name=MRN3 W=2 L=1 nf=1 mult=50 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 420 0 0 {name=MRP4 W=2 L=1 nf=1 mult=96 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 680 0 0 {name=MRN4 W=2 L=1 nf=1 mult=96 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 420 0 0 {name=MRP5 W=2 L=1 nf=1 mult=48 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 680 0 0 {name=MRN5 W=2 L=5 nf=1 mult=48 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 420 0 0 {name=MRP6 W=2 L=5 nf=1 mult=48 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 560 0 0 {name=MRE6 W=2 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 680 0 0 {name=MRN6 W=2 L=1 nf=1 mult=50 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1950 680 0 0 {name=MRN5_DUMMY W=2 L=5 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2150 680 0 0 {name=MRN_DUMMY W=2 L=1 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1950 420 0 0 {name=MRP_DUMMY W=2 L=1 nf=1 mult=8 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2150 420 0 0 {name=MRP6_DUMMY W=2 L=5 nf=1 mult=8 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 760 360 0 0 {name=l76 lab=vdda}
C {devices/lab_pin.sym} 760 740 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 870 500 0 1 {name=l78 lab=replica_vbp}
C {devices/lab_pin.sym} 750 560 0 0 {name=l79 lab=pdb}
C {devices/lab_pin.sym} 850 560 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 870 620 0 1 {name=l81 lab=replica_vbp_sink}
C {devices/lab_pin.sym} 750 680 0 0 {name=l82 lab=replica_ngate}
C {devices/lab_pin.sym} 1050 420 0 0 {name=l83 lab=replica_vbp}
C {devices/lab_pin.sym} 1170 560 0 1 {name=l84 lab=replica_vbn}
C {devices/lab_pin.sym} 1350 420 0 0 {name=l85 lab=replica_vbp}
C {devices/lab_pin.sym} 1470 560 0 1 {name=l86 lab=replica_vcasn}
C {devices/lab_pin.sym} 1770 500 0 1 {name=l87 lab=replica_vcasp}
C {devices/lab_pin.sym} 1650 560 0 0 {name=l88 lab=pdb}
C {devices/lab_pin.sym} 1750 560 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1770 620 0 1 {name=l90 lab=replica_vcasp_sink}
C {devices/lab_pin.sym} 1650 680 0 0 {name=l91 lab=replica_ngate}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2550 560 0 0 {name=MREL_VBP W=2 L=0.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2850 560 0 0 {name=MREL_VBN W=2 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3150 560 0 0 {name=MREL_VCASN W=2 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3450 560 0 0 {name=MREL_VCASP W=2 L=0.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2510 510 0 0 {name=l92 lab=replica_vbp}
C {devices/lab_pin.sym} 2510 610 0 0 {name=l93 lab=vbp}
C {devices/lab_pin.sym} 2500 560 0 0 {name=l94 lab=releaseb}
C {devices/lab_pin.sym} 2600 560 0 1 {name=l95 lab=vdda}
C {devices/lab_pin.sym} 2810 510 0 0 {name=l96 lab=vbn}
C {devices/lab_pin.sym} 2810 610 0 0 {name=l97 lab=replica_vbn}
C {devices/lab_pin.sym} 2800 560 0 0 {name=l98 lab=release}
C {devices/lab_pin.sym} 2900 560 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 3110 510 0 0 {name=l100 lab=vcasn}
C {devices/lab_pin.sym} 3110 610 0 0 {name=l101 lab=replica_vcasn}
C {devices/lab_pin.sym} 3100 560 0 0 {name=l102 lab=release}
C {devices/lab_pin.sym} 3200 560 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3410 510 0 0 {name=l104 lab=replica_vcasp}
C {devices/lab_pin.sym} 3410 610 0 0 {name=l105 lab=vcasp}
C {devices/lab_pin.sym} 3400 560 0 0 {name=l106 lab=releaseb}
C {devices/lab_pin.sym} 3500 560 0 1 {name=l107 lab=vdda}
