v {xschem version=3.4.7 file_version=1.2}
T {Written by minshunt draw bandgap from designs/bandgap/sizing.json. Do not edit: 'make update' rewrites it.} 0 -120 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
B 4 0 0 2770 1620 {fill=false dash=5 group=core}
B 4 2910 0 3800 1130 {fill=false dash=5 group="first stage"}
B 4 3940 0 4540 540 {fill=false dash=5 group="second stage"}
B 4 2910 1350 5110 1810 {fill=false dash=5 group=compensation}
B 4 0 2030 1160 2430 {fill=false dash=5 group=start-up}
B 4 1300 2030 2000 2430 {fill=false dash=5 group="start-up switches"}
B 4 2140 2030 2820 2430 {fill=false dash=5 group="ready sense"}
B 4 2960 2030 4120 2710 {fill=false dash=5 group="ready delay"}
B 4 4260 2030 5140 2430 {fill=false dash=5 group="ready output"}
T {core: 1 and 24 pnp_05v5_W3p40L3p40, R1 8 and R2 2 x 58 segments of 50.67 x 0.35 um res_high_po} 0 -30 0 0 0.3 0.3 {}
T {first stage: tail 11 + 1 x 50 um res_xhigh_po_0p35, MP1/MP2 400/8 nf 40, MN3/MN4 70/8 nf 14} 2910 -30 0 0 0.3 0.3 {}
T {second stage: MN5 35/8 nf 7, MP6 1/4, MP7 8/4 nf 8} 3940 -30 0 0 0.3 0.3 {}
T {compensation: CC 10 x 20 x 20 um, CFB 3 x 14 x 14 um, CY 1 x 10 x 10 um, CREF 1 x 18 x 18 um} 2910 1320 0 0 0.3 0.3 {}
T {start-up: MSS 1/2, MSL 1/8, MSK 2/2, CS 1 x 5 x 5 um} 0 2000 0 0 0.3 0.3 {}
T {start-up switches: MSAB and MSE 1/1} 1300 2000 0 0 0.3 0.3 {}
T {READY sense: MRH 1/8 from R2A_30, MRHN 5/8} 2140 2000 0 0 0.3 0.3 {}
T {READY delay: MRU 1/8, MRD 10/8 nf 2, MRL 1/8, CD 1 x 7 x 7 um} 2960 2000 0 0 0.3 0.3 {}
T {READY output: inverters 1/1, CR 1 x 5 x 5 um} 4260 2000 0 0 0.3 0.3 {}
N -200 100 -140 100 {}
N -200 200 -140 200 {}
N 130 230 130 250 {}
N 130 310 130 330 {}
N 130 390 130 410 {}
N 130 470 130 490 {}
N 130 550 130 570 {}
N 130 630 130 650 {}
N 130 710 130 730 {}
N 130 790 130 810 {}
N 130 870 130 890 {}
N 130 950 130 970 {}
N 130 970 230 970 {}
N 230 970 230 950 {}
N 230 890 230 870 {}
N 230 810 230 790 {}
N 230 730 230 710 {}
N 230 650 230 630 {}
N 230 570 230 550 {}
N 230 490 230 470 {}
N 230 410 230 390 {}
N 230 330 230 310 {}
N 230 250 230 230 {}
N 230 170 230 150 {}
N 230 150 470 150 {}
N 470 150 470 170 {}
N 470 230 470 250 {}
N 470 310 470 330 {}
N 470 390 470 410 {}
N 470 470 470 490 {}
N 470 550 470 570 {}
N 470 630 470 650 {}
N 470 710 470 730 {}
N 470 790 470 810 {}
N 470 870 470 890 {}
N 470 950 470 970 {}
N 470 970 570 970 {}
N 570 970 570 950 {}
N 570 890 570 870 {}
N 570 810 570 790 {}
N 570 730 570 710 {}
N 570 650 570 630 {}
N 570 570 570 550 {}
N 570 490 570 470 {}
N 570 410 570 390 {}
N 570 330 570 310 {}
N 570 250 570 230 {}
N 570 170 570 150 {}
N 570 150 810 150 {}
N 810 150 810 170 {}
N 810 230 810 250 {}
N 810 310 810 330 {}
N 810 390 810 410 {}
N 810 470 810 490 {}
N 810 550 810 570 {}
N 810 630 810 650 {}
N 810 710 810 730 {}
N 810 790 810 810 {}
N 810 870 810 890 {}
N 810 950 810 970 {}
N 810 970 910 970 {}
N 910 970 910 950 {}
N 910 890 910 870 {}
N 910 810 910 790 {}
N 910 730 910 710 {}
N 910 650 910 630 {}
N 910 570 910 550 {}
N 910 490 910 470 {}
N 910 410 910 390 {}
N 150 200 180 200 {}
N 150 280 180 280 {}
N 150 360 180 360 {}
N 150 440 180 440 {}
N 150 520 180 520 {}
N 150 600 180 600 {}
N 150 680 180 680 {}
N 150 760 180 760 {}
N 150 840 180 840 {}
N 150 920 180 920 {}
N 210 920 180 920 {}
N 210 840 180 840 {}
N 210 760 180 760 {}
N 210 680 180 680 {}
N 210 600 180 600 {}
N 210 520 180 520 {}
N 210 440 180 440 {}
N 210 360 180 360 {}
N 210 280 180 280 {}
N 210 200 180 200 {}
N 180 200 180 920 {}
N 180 200 180 120 {}
N 490 200 520 200 {}
N 490 280 520 280 {}
N 490 360 520 360 {}
N 490 440 520 440 {}
N 490 520 520 520 {}
N 490 600 520 600 {}
N 490 680 520 680 {}
N 490 760 520 760 {}
N 490 840 520 840 {}
N 490 920 520 920 {}
N 550 920 520 920 {}
N 550 840 520 840 {}
N 550 760 520 760 {}
N 550 680 520 680 {}
N 550 600 520 600 {}
N 550 520 520 520 {}
N 550 440 520 440 {}
N 550 360 520 360 {}
N 550 280 520 280 {}
N 550 200 520 200 {}
N 520 200 520 920 {}
N 520 200 520 120 {}
N 830 200 860 200 {}
N 830 280 860 280 {}
N 830 360 860 360 {}
N 830 440 860 440 {}
N 830 520 860 520 {}
N 830 600 860 600 {}
N 830 680 860 680 {}
N 830 760 860 760 {}
N 830 840 860 840 {}
N 830 920 860 920 {}
N 890 920 860 920 {}
N 890 840 860 840 {}
N 890 760 860 760 {}
N 890 680 860 680 {}
N 890 600 860 600 {}
N 890 520 860 520 {}
N 890 440 860 440 {}
N 890 360 860 360 {}
N 860 200 860 920 {}
N 860 200 860 120 {}
N 180 120 860 120 {}
N 130 170 130 60 {}
N 520 970 520 1010 {}
N 910 330 910 260 {}
N 910 260 1090 260 {}
N 1090 260 1090 1030 {}
N 1090 260 1150 260 {}
N 1410 230 1410 250 {}
N 1410 310 1410 330 {}
N 1410 390 1410 410 {}
N 1410 470 1410 490 {}
N 1410 550 1410 570 {}
N 1410 630 1410 650 {}
N 1410 710 1410 730 {}
N 1410 790 1410 810 {}
N 1410 870 1410 890 {}
N 1410 950 1410 970 {}
N 1410 970 1510 970 {}
N 1510 970 1510 950 {}
N 1510 890 1510 870 {}
N 1510 810 1510 790 {}
N 1510 730 1510 710 {}
N 1510 650 1510 630 {}
N 1510 570 1510 550 {}
N 1510 490 1510 470 {}
N 1510 410 1510 390 {}
N 1510 330 1510 310 {}
N 1510 250 1510 230 {}
N 1510 170 1510 150 {}
N 1510 150 1750 150 {}
N 1750 150 1750 170 {}
N 1750 230 1750 250 {}
N 1750 310 1750 330 {}
N 1750 390 1750 410 {}
N 1750 470 1750 490 {}
N 1750 550 1750 570 {}
N 1750 630 1750 650 {}
N 1750 710 1750 730 {}
N 1750 790 1750 810 {}
N 1750 870 1750 890 {}
N 1750 950 1750 970 {}
N 1750 970 1850 970 {}
N 1850 970 1850 950 {}
N 1850 890 1850 870 {}
N 1850 810 1850 790 {}
N 1850 730 1850 710 {}
N 1850 650 1850 630 {}
N 1850 570 1850 550 {}
N 1850 490 1850 470 {}
N 1850 410 1850 390 {}
N 1850 330 1850 310 {}
N 1850 250 1850 230 {}
N 1850 170 1850 150 {}
N 1850 150 2090 150 {}
N 2090 150 2090 170 {}
N 2090 230 2090 250 {}
N 2090 310 2090 330 {}
N 2090 390 2090 410 {}
N 2090 470 2090 490 {}
N 2090 550 2090 570 {}
N 2090 630 2090 650 {}
N 2090 710 2090 730 {}
N 2090 790 2090 810 {}
N 2090 870 2090 890 {}
N 2090 950 2090 970 {}
N 2090 970 2190 970 {}
N 2190 970 2190 950 {}
N 2190 890 2190 870 {}
N 2190 810 2190 790 {}
N 2190 730 2190 710 {}
N 2190 650 2190 630 {}
N 2190 570 2190 550 {}
N 2190 490 2190 470 {}
N 2190 410 2190 390 {}
N 1430 200 1460 200 {}
N 1430 280 1460 280 {}
N 1430 360 1460 360 {}
N 1430 440 1460 440 {}
N 1430 520 1460 520 {}
N 1430 600 1460 600 {}
N 1430 680 1460 680 {}
N 1430 760 1460 760 {}
N 1430 840 1460 840 {}
N 1430 920 1460 920 {}
N 1490 920 1460 920 {}
N 1490 840 1460 840 {}
N 1490 760 1460 760 {}
N 1490 680 1460 680 {}
N 1490 600 1460 600 {}
N 1490 520 1460 520 {}
N 1490 440 1460 440 {}
N 1490 360 1460 360 {}
N 1490 280 1460 280 {}
N 1490 200 1460 200 {}
N 1460 200 1460 920 {}
N 1460 200 1460 120 {}
N 1770 200 1800 200 {}
N 1770 280 1800 280 {}
N 1770 360 1800 360 {}
N 1770 440 1800 440 {}
N 1770 520 1800 520 {}
N 1770 600 1800 600 {}
N 1770 680 1800 680 {}
N 1770 760 1800 760 {}
N 1770 840 1800 840 {}
N 1770 920 1800 920 {}
N 1830 920 1800 920 {}
N 1830 840 1800 840 {}
N 1830 760 1800 760 {}
N 1830 680 1800 680 {}
N 1830 600 1800 600 {}
N 1830 520 1800 520 {}
N 1830 440 1800 440 {}
N 1830 360 1800 360 {}
N 1830 280 1800 280 {}
N 1830 200 1800 200 {}
N 1800 200 1800 920 {}
N 1800 200 1800 120 {}
N 2110 200 2140 200 {}
N 2110 280 2140 280 {}
N 2110 360 2140 360 {}
N 2110 440 2140 440 {}
N 2110 520 2140 520 {}
N 2110 600 2140 600 {}
N 2110 680 2140 680 {}
N 2110 760 2140 760 {}
N 2110 840 2140 840 {}
N 2110 920 2140 920 {}
N 2170 920 2140 920 {}
N 2170 840 2140 840 {}
N 2170 760 2140 760 {}
N 2170 680 2140 680 {}
N 2170 600 2140 600 {}
N 2170 520 2140 520 {}
N 2170 440 2140 440 {}
N 2170 360 2140 360 {}
N 2140 200 2140 920 {}
N 2140 200 2140 120 {}
N 1460 120 2140 120 {}
N 1410 170 1410 60 {}
N 70 60 1410 60 {}
N 2430 230 2430 250 {}
N 2430 310 2430 330 {}
N 2430 390 2430 410 {}
N 2430 470 2430 490 {}
N 2430 550 2430 570 {}
N 2430 630 2430 650 {}
N 2430 710 2430 730 {}
N 2450 200 2480 200 {}
N 2450 280 2480 280 {}
N 2450 360 2480 360 {}
N 2450 440 2480 440 {}
N 2450 520 2480 520 {}
N 2450 600 2480 600 {}
N 2450 680 2480 680 {}
N 2450 760 2480 760 {}
N 2480 200 2480 760 {}
N 2480 200 2480 140 {}
N 2190 330 2190 160 {}
N 2190 160 2430 160 {}
N 2430 160 2430 170 {}
N 2190 260 2250 260 {}
N 1450 1030 1450 1010 {}
N 1410 1060 1410 1110 {}
N 1450 1090 1450 1110 {}
N 1670 1030 1670 1010 {}
N 1630 1060 1630 1110 {}
N 1670 1090 1670 1110 {}
N 1890 1030 1890 1010 {}
N 1850 1060 1850 1110 {}
N 1890 1090 1890 1110 {}
N 2110 1030 2110 1010 {}
N 2070 1060 2070 1110 {}
N 2110 1090 2110 1110 {}
N 2330 1030 2330 1010 {}
N 2290 1060 2290 1110 {}
N 2330 1090 2330 1110 {}
N 2550 1030 2550 1010 {}
N 2510 1060 2510 1110 {}
N 2550 1090 2550 1110 {}
N 1370 1010 2550 1010 {}
N 1410 1110 2730 1110 {}
N 1450 1170 1450 1150 {}
N 1410 1200 1410 1250 {}
N 1450 1230 1450 1250 {}
N 1670 1170 1670 1150 {}
N 1630 1200 1630 1250 {}
N 1670 1230 1670 1250 {}
N 1890 1170 1890 1150 {}
N 1850 1200 1850 1250 {}
N 1890 1230 1890 1250 {}
N 2110 1170 2110 1150 {}
N 2070 1200 2070 1250 {}
N 2110 1230 2110 1250 {}
N 2330 1170 2330 1150 {}
N 2290 1200 2290 1250 {}
N 2330 1230 2330 1250 {}
N 2550 1170 2550 1150 {}
N 2510 1200 2510 1250 {}
N 2550 1230 2550 1250 {}
N 1370 1150 2550 1150 {}
N 1410 1250 2730 1250 {}
N 1450 1310 1450 1290 {}
N 1410 1340 1410 1390 {}
N 1450 1370 1450 1390 {}
N 1670 1310 1670 1290 {}
N 1630 1340 1630 1390 {}
N 1670 1370 1670 1390 {}
N 1890 1310 1890 1290 {}
N 1850 1340 1850 1390 {}
N 1890 1370 1890 1390 {}
N 2110 1310 2110 1290 {}
N 2070 1340 2070 1390 {}
N 2110 1370 2110 1390 {}
N 2330 1310 2330 1290 {}
N 2290 1340 2290 1390 {}
N 2330 1370 2330 1390 {}
N 2550 1310 2550 1290 {}
N 2510 1340 2510 1390 {}
N 2550 1370 2550 1390 {}
N 1370 1290 2550 1290 {}
N 1410 1390 2730 1390 {}
N 1450 1450 1450 1430 {}
N 1410 1480 1410 1530 {}
N 1450 1510 1450 1530 {}
N 1670 1450 1670 1430 {}
N 1630 1480 1630 1530 {}
N 1670 1510 1670 1530 {}
N 1890 1450 1890 1430 {}
N 1850 1480 1850 1530 {}
N 1890 1510 1890 1530 {}
N 2110 1450 2110 1430 {}
N 2070 1480 2070 1530 {}
N 2110 1510 2110 1530 {}
N 2330 1450 2330 1430 {}
N 2290 1480 2290 1530 {}
N 2330 1510 2330 1530 {}
N 2550 1450 2550 1430 {}
N 2510 1480 2510 1530 {}
N 2550 1510 2550 1530 {}
N 1370 1430 2550 1430 {}
N 1410 1530 2730 1530 {}
N 1370 1010 1370 1430 {}
N 2430 790 2430 1010 {}
N 860 120 1270 120 {}
N 1270 120 1270 1580 {}
N 2140 120 2730 120 {}
N 2730 120 2730 1580 {}
N 2480 140 2730 140 {}
N 1050 1060 1050 1580 {}
N 1090 1090 1090 1580 {}
N 990 1580 2730 1580 {}
N 3040 230 3040 250 {}
N 3040 310 3040 330 {}
N 3040 390 3040 410 {}
N 3040 470 3040 490 {}
N 3040 550 3040 570 {}
N 3040 630 3040 650 {}
N 3040 710 3040 730 {}
N 3040 790 3040 810 {}
N 3040 870 3040 890 {}
N 3040 950 3040 970 {}
N 3040 1030 3040 1050 {}
N 3040 1050 3140 1050 {}
N 3140 1050 3140 1030 {}
N 3060 200 3090 200 {}
N 3060 280 3090 280 {}
N 3060 360 3090 360 {}
N 3060 440 3090 440 {}
N 3060 520 3090 520 {}
N 3060 600 3090 600 {}
N 3060 680 3090 680 {}
N 3060 760 3090 760 {}
N 3060 840 3090 840 {}
N 3060 920 3090 920 {}
N 3060 1000 3090 1000 {}
N 3120 1000 3090 1000 {}
N 3090 200 3090 1000 {}
N 3090 200 3090 120 {}
N 3040 170 3040 60 {}
N 3090 1050 3090 1090 {}
N 3320 560 3320 510 {}
N 3580 560 3580 510 {}
N 3140 970 3140 510 {}
N 3140 510 3580 510 {}
N 3280 560 3240 560 {}
N 3620 560 3660 560 {}
N 3320 860 3320 940 {}
N 3580 860 3580 940 {}
N 3360 860 3540 860 {}
N 3450 860 3450 800 {}
N 3450 800 3320 800 {}
N 3320 590 3320 830 {}
N 3580 590 3580 830 {}
N 3320 660 3260 660 {}
N 3580 660 3640 660 {}
N 3090 120 3740 120 {}
N 3740 120 3740 940 {}
N 3260 940 3740 940 {}
N 4120 220 4120 160 {}
N 4380 220 4380 160 {}
N 4060 160 4380 160 {}
N 4160 220 4340 220 {}
N 4120 250 4120 390 {}
N 4120 280 4250 280 {}
N 4250 280 4250 220 {}
N 4120 330 4060 330 {}
N 4080 420 4040 420 {}
N 4120 420 4120 500 {}
N 4060 500 4120 500 {}
N 4380 250 4380 330 {}
N 4380 330 4640 330 {}
N 4580 330 4580 290 {}
N 3110 1420 3110 1390 {}
N 3310 1420 3310 1390 {}
N 3510 1420 3510 1390 {}
N 3710 1420 3710 1390 {}
N 3910 1420 3910 1390 {}
N 4110 1420 4110 1390 {}
N 4310 1420 4310 1390 {}
N 4510 1420 4510 1390 {}
N 4710 1420 4710 1390 {}
N 4910 1420 4910 1390 {}
N 3110 1390 4910 1390 {}
N 3110 1390 3050 1390 {}
N 3110 1480 3110 1510 {}
N 3310 1480 3310 1510 {}
N 3510 1480 3510 1510 {}
N 3710 1480 3710 1510 {}
N 3910 1480 3910 1510 {}
N 4110 1480 4110 1510 {}
N 4310 1480 4310 1510 {}
N 4510 1480 4510 1510 {}
N 4710 1480 4710 1510 {}
N 4910 1480 4910 1510 {}
N 3110 1510 4910 1510 {}
N 3110 1680 3110 1650 {}
N 3310 1680 3310 1650 {}
N 3510 1680 3510 1650 {}
N 3710 1680 3710 1650 {}
N 3110 1650 3710 1650 {}
N 3210 1650 3210 1610 {}
N 3310 1740 3310 1770 {}
N 3510 1740 3510 1770 {}
N 3710 1740 3710 1770 {}
N 3310 1770 3710 1770 {}
N 3710 1770 3770 1770 {}
N 3110 1740 3110 1770 {}
N 3110 1770 3010 1770 {}
N 3010 1770 3010 1510 {}
N 3010 1510 3110 1510 {}
N 3010 1770 2970 1770 {}
N 4110 1680 4110 1650 {}
N 4110 1740 4110 1770 {}
N 140 2150 100 2150 {}
N 140 2310 100 2310 {}
N 180 2180 180 2280 {}
N 180 2180 180 2230 {}
N 180 2230 800 2230 {}
N 400 2270 400 2230 {}
N 560 2230 560 2150 {}
N 560 2150 600 2150 {}
N 840 2150 800 2150 {}
N 800 2150 800 2310 {}
N 800 2310 840 2310 {}
N 500 2230 500 2190 {}
N 640 2180 640 2200 {}
N 880 2180 880 2280 {}
N 880 2230 1000 2230 {}
N 180 2150 180 2090 {}
N 640 2150 640 2090 {}
N 880 2150 880 2090 {}
N 180 2310 180 2390 {}
N 880 2310 880 2390 {}
N 400 2330 400 2390 {}
N 100 2090 880 2090 {}
N 100 2390 880 2390 {}
N 1360 2180 1740 2180 {}
N 1740 2180 1740 2310 {}
N 1740 2310 1780 2310 {}
N 1460 2180 1460 2310 {}
N 1460 2310 1500 2310 {}
N 1540 2280 1540 2255 {}
N 1540 2340 1540 2365 {}
N 1820 2280 1820 2255 {}
N 1820 2340 1820 2365 {}
N 1540 2310 1660 2310 {}
N 1660 2310 1660 2390 {}
N 1820 2310 1940 2310 {}
N 1940 2310 1940 2390 {}
N 1360 2390 1940 2390 {}
N 2320 2150 2280 2150 {}
N 2320 2310 2280 2310 {}
N 2360 2180 2360 2280 {}
N 2360 2180 2360 2230 {}
N 2360 2230 2560 2230 {}
N 2600 2150 2560 2150 {}
N 2560 2150 2560 2310 {}
N 2560 2310 2600 2310 {}
N 2470 2230 2470 2190 {}
N 2640 2180 2640 2280 {}
N 2640 2230 2740 2230 {}
N 2360 2150 2360 2090 {}
N 2640 2150 2640 2090 {}
N 2360 2310 2360 2390 {}
N 2640 2310 2640 2390 {}
N 2280 2090 2640 2090 {}
N 2280 2390 2640 2390 {}
N 3200 2220 3200 2250 {}
N 3200 2310 3200 2340 {}
N 3200 2190 3200 2130 {}
N 3200 2370 3320 2370 {}
N 3320 2370 3320 2130 {}
N 3200 2280 3320 2280 {}
N 3200 2130 3380 2130 {}
N 3160 2190 3100 2190 {}
N 3200 2400 3200 2460 {}
N 3160 2370 3120 2370 {}
N 3120 2370 3120 2490 {}
N 3120 2490 3160 2490 {}
N 3120 2430 3080 2430 {}
N 3440 2490 3400 2490 {}
N 3940 2520 3940 2550 {}
N 3200 2400 3200 2430 {}
N 3200 2430 3940 2430 {}
N 3940 2430 3940 2460 {}
N 3480 2460 3480 2430 {}
N 3680 2470 3680 2430 {}
N 3880 2430 3880 2390 {}
N 3980 2580 4040 2580 {}
N 3160 2280 3020 2280 {}
N 3020 2280 3020 2080 {}
N 3020 2080 4020 2080 {}
N 4020 2080 4020 2490 {}
N 4020 2490 3980 2490 {}
N 3020 2080 2980 2080 {}
N 3200 2490 3200 2670 {}
N 3480 2490 3480 2670 {}
N 3940 2580 3940 2670 {}
N 3680 2530 3680 2670 {}
N 3940 2490 3820 2490 {}
N 3820 2490 3820 2670 {}
N 3140 2670 3940 2670 {}
N 4440 2150 4400 2150 {}
N 4400 2150 4400 2310 {}
N 4400 2310 4440 2310 {}
N 4400 2230 4360 2230 {}
N 4480 2180 4480 2280 {}
N 4480 2180 4480 2230 {}
N 4480 2230 4700 2230 {}
N 4740 2150 4700 2150 {}
N 4700 2150 4700 2310 {}
N 4700 2310 4740 2310 {}
N 4600 2230 4600 2190 {}
N 4780 2180 4780 2280 {}
N 4780 2180 4780 2230 {}
N 4780 2230 5180 2230 {}
N 4980 2270 4980 2230 {}
N 5120 2230 5120 2190 {}
N 4480 2150 4480 2090 {}
N 4780 2150 4780 2090 {}
N 4480 2310 4480 2390 {}
N 4780 2310 4780 2390 {}
N 4980 2330 4980 2390 {}
N 4400 2090 4780 2090 {}
N 4400 2390 4980 2390 {}
C {iopin.sym} -200 100 0 1 {name=p_VREC lab=VREC}
C {opin.sym} 4640 330 0 0 {name=p_VREF lab=VREF}
C {opin.sym} 5180 2230 0 0 {name=p_READY lab=READY}
C {iopin.sym} -200 200 0 1 {name=p_VSS lab=VSS}
C {lab_pin.sym} -140 100 0 1 {name=l1 lab=VREC}
C {lab_pin.sym} -140 200 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 130 200 2 0 {name=R2A_1 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 130 280 2 0 {name=R2A_2 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 130 360 2 0 {name=R2A_3 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 130 440 2 0 {name=R2A_4 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 130 520 2 0 {name=R2A_5 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 130 600 2 0 {name=R2A_6 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 130 680 2 0 {name=R2A_7 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 130 760 2 0 {name=R2A_8 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 130 840 2 0 {name=R2A_9 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 130 920 2 0 {name=R2A_10 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 230 920 0 0 {name=R2A_11 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 230 840 0 0 {name=R2A_12 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 230 760 0 0 {name=R2A_13 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 230 680 0 0 {name=R2A_14 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 230 600 0 0 {name=R2A_15 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 230 520 0 0 {name=R2A_16 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 230 440 0 0 {name=R2A_17 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 230 360 0 0 {name=R2A_18 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 230 280 0 0 {name=R2A_19 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 230 200 0 0 {name=R2A_20 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 200 2 0 {name=R2A_21 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 280 2 0 {name=R2A_22 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 360 2 0 {name=R2A_23 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 440 2 0 {name=R2A_24 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 520 2 0 {name=R2A_25 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 600 2 0 {name=R2A_26 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 680 2 0 {name=R2A_27 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 760 2 0 {name=R2A_28 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 840 2 0 {name=R2A_29 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 920 2 0 {name=R2A_30 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 570 920 0 0 {name=R2A_31 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 570 840 0 0 {name=R2A_32 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 570 760 0 0 {name=R2A_33 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 570 680 0 0 {name=R2A_34 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 570 600 0 0 {name=R2A_35 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 570 520 0 0 {name=R2A_36 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 570 440 0 0 {name=R2A_37 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 570 360 0 0 {name=R2A_38 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 570 280 0 0 {name=R2A_39 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 570 200 0 0 {name=R2A_40 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 200 2 0 {name=R2A_41 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 280 2 0 {name=R2A_42 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 360 2 0 {name=R2A_43 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 440 2 0 {name=R2A_44 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 520 2 0 {name=R2A_45 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 600 2 0 {name=R2A_46 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 680 2 0 {name=R2A_47 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 760 2 0 {name=R2A_48 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 840 2 0 {name=R2A_49 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 920 2 0 {name=R2A_50 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 910 920 0 0 {name=R2A_51 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 910 840 0 0 {name=R2A_52 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 910 760 0 0 {name=R2A_53 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 910 680 0 0 {name=R2A_54 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 910 600 0 0 {name=R2A_55 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 910 520 0 0 {name=R2A_56 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 910 440 0 0 {name=R2A_57 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 910 360 0 0 {name=R2A_58 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1010 0 0 {name=l3 lab=R2A_30}
C {sky130_fd_pr/pnp_05v5.sym} 1070 1060 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 260 0 1 {name=l4 lab=A}
C {sky130_fd_pr/res_high_po.sym} 1410 200 2 0 {name=R2B_1 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1410 280 2 0 {name=R2B_2 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1410 360 2 0 {name=R2B_3 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1410 440 2 0 {name=R2B_4 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1410 520 2 0 {name=R2B_5 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1410 600 2 0 {name=R2B_6 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1410 680 2 0 {name=R2B_7 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1410 760 2 0 {name=R2B_8 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1410 840 2 0 {name=R2B_9 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1410 920 2 0 {name=R2B_10 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1510 920 0 0 {name=R2B_11 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1510 840 0 0 {name=R2B_12 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1510 760 0 0 {name=R2B_13 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1510 680 0 0 {name=R2B_14 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1510 600 0 0 {name=R2B_15 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1510 520 0 0 {name=R2B_16 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1510 440 0 0 {name=R2B_17 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1510 360 0 0 {name=R2B_18 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1510 280 0 0 {name=R2B_19 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1510 200 0 0 {name=R2B_20 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1750 200 2 0 {name=R2B_21 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1750 280 2 0 {name=R2B_22 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1750 360 2 0 {name=R2B_23 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1750 440 2 0 {name=R2B_24 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1750 520 2 0 {name=R2B_25 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1750 600 2 0 {name=R2B_26 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1750 680 2 0 {name=R2B_27 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1750 760 2 0 {name=R2B_28 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1750 840 2 0 {name=R2B_29 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1750 920 2 0 {name=R2B_30 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 920 0 0 {name=R2B_31 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 840 0 0 {name=R2B_32 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 760 0 0 {name=R2B_33 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 680 0 0 {name=R2B_34 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 600 0 0 {name=R2B_35 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 520 0 0 {name=R2B_36 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 440 0 0 {name=R2B_37 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 360 0 0 {name=R2B_38 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 280 0 0 {name=R2B_39 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 200 0 0 {name=R2B_40 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2090 200 2 0 {name=R2B_41 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2090 280 2 0 {name=R2B_42 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2090 360 2 0 {name=R2B_43 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2090 440 2 0 {name=R2B_44 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2090 520 2 0 {name=R2B_45 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2090 600 2 0 {name=R2B_46 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2090 680 2 0 {name=R2B_47 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2090 760 2 0 {name=R2B_48 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2090 840 2 0 {name=R2B_49 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2090 920 2 0 {name=R2B_50 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2190 920 0 0 {name=R2B_51 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2190 840 0 0 {name=R2B_52 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2190 760 0 0 {name=R2B_53 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2190 680 0 0 {name=R2B_54 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2190 600 0 0 {name=R2B_55 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2190 520 0 0 {name=R2B_56 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2190 440 0 0 {name=R2B_57 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2190 360 0 0 {name=R2B_58 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 70 60 0 0 {name=l5 lab=VREF}
C {sky130_fd_pr/res_high_po.sym} 2430 200 2 0 {name=R1_1 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2430 280 2 0 {name=R1_2 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2430 360 2 0 {name=R1_3 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2430 440 2 0 {name=R1_4 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2430 520 2 0 {name=R1_5 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2430 600 2 0 {name=R1_6 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2430 680 2 0 {name=R1_7 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2430 760 2 0 {name=R1_8 W=0.35 L=50.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2250 260 0 1 {name=l6 lab=B}
C {sky130_fd_pr/pnp_05v5.sym} 1430 1060 0 0 {name=Q2_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1650 1060 0 0 {name=Q2_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1870 1060 0 0 {name=Q2_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2090 1060 0 0 {name=Q2_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2310 1060 0 0 {name=Q2_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2530 1060 0 0 {name=Q2_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1430 1200 0 0 {name=Q2_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1650 1200 0 0 {name=Q2_8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1870 1200 0 0 {name=Q2_9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2090 1200 0 0 {name=Q2_10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2310 1200 0 0 {name=Q2_11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2530 1200 0 0 {name=Q2_12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1430 1340 0 0 {name=Q2_13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1650 1340 0 0 {name=Q2_14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1870 1340 0 0 {name=Q2_15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2090 1340 0 0 {name=Q2_16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2310 1340 0 0 {name=Q2_17 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2530 1340 0 0 {name=Q2_18 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1430 1480 0 0 {name=Q2_19 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1650 1480 0 0 {name=Q2_20 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1870 1480 0 0 {name=Q2_21 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2090 1480 0 0 {name=Q2_22 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2310 1480 0 0 {name=Q2_23 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2530 1480 0 0 {name=Q2_24 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 990 1580 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3040 200 2 0 {name=RT_1 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3040 280 2 0 {name=RT_2 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3040 360 2 0 {name=RT_3 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3040 440 2 0 {name=RT_4 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3040 520 2 0 {name=RT_5 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3040 600 2 0 {name=RT_6 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3040 680 2 0 {name=RT_7 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3040 760 2 0 {name=RT_8 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3040 840 2 0 {name=RT_9 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3040 920 2 0 {name=RT_10 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3040 1000 2 0 {name=RT_11 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3140 1000 0 0 {name=RK_1 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3040 60 0 0 {name=l8 lab=VREC}
C {lab_pin.sym} 3090 1090 0 0 {name=l9 lab=K}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 560 0 0 {name=MP1 L=8 W=400 nf=40 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 560 0 1 {name=MP2 L=8 W=400 nf=40 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3240 560 0 0 {name=l10 lab=A}
C {lab_pin.sym} 3660 560 0 1 {name=l11 lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3340 860 0 1 {name=MN3 L=8 W=70 nf=14 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3560 860 0 0 {name=MN4 L=8 W=70 nf=14 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3260 660 0 0 {name=l12 lab=X0}
C {lab_pin.sym} 3640 660 0 1 {name=l13 lab=X1}
C {lab_pin.sym} 3260 940 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4140 220 0 1 {name=MP6 L=4 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4360 220 0 0 {name=MP7 L=4 W=8 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4060 160 0 0 {name=l15 lab=VREC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4100 420 0 0 {name=MN5 L=8 W=35 nf=7 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4060 330 0 0 {name=l16 lab=Y}
C {lab_pin.sym} 4040 420 0 0 {name=l17 lab=X1}
C {lab_pin.sym} 4060 500 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 4580 290 0 0 {name=l19 lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3110 1450 0 0 {name=CC_1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3310 1450 0 0 {name=CC_2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3510 1450 0 0 {name=CC_3 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3710 1450 0 0 {name=CC_4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3910 1450 0 0 {name=CC_5 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4110 1450 0 0 {name=CC_6 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4310 1450 0 0 {name=CC_7 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4510 1450 0 0 {name=CC_8 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4710 1450 0 0 {name=CC_9 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4910 1450 0 0 {name=CC_10 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3050 1390 0 0 {name=l20 lab=X1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3110 1710 0 0 {name=CREF_1 W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3310 1710 0 0 {name=CFB_1 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3510 1710 0 0 {name=CFB_2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3710 1710 0 0 {name=CFB_3 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3210 1610 0 0 {name=l21 lab=VREF}
C {lab_pin.sym} 3770 1770 0 1 {name=l22 lab=B}
C {lab_pin.sym} 2970 1770 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4110 1710 0 0 {name=CY_1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4110 1650 0 0 {name=l24 lab=VREC}
C {lab_pin.sym} 4110 1770 0 0 {name=l25 lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 2150 0 0 {name=MSS L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 2310 0 0 {name=MSL L=8 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 2150 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 100 2310 0 0 {name=l27 lab=X0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2300 0 0 {name=CS_1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 2150 0 0 {name=MSK L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 2150 0 0 {name=MSIP L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 2310 0 0 {name=MSIN L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 2190 0 0 {name=l28 lab=S}
C {lab_pin.sym} 640 2200 0 0 {name=l29 lab=K}
C {lab_pin.sym} 1000 2230 0 1 {name=l30 lab=SB}
C {lab_pin.sym} 100 2090 0 0 {name=l31 lab=VREC}
C {lab_pin.sym} 100 2390 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 2310 0 0 {name=MSAB L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2310 0 0 {name=MSE L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1360 2180 0 0 {name=l33 lab=SB}
C {lab_pin.sym} 1540 2255 0 0 {name=l34 lab=A}
C {lab_pin.sym} 1540 2365 0 0 {name=l35 lab=B}
C {lab_pin.sym} 1820 2255 0 0 {name=l36 lab=X1}
C {lab_pin.sym} 1820 2365 0 0 {name=l37 lab=X0}
C {lab_pin.sym} 1360 2390 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 2150 0 0 {name=MRH L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 2310 0 0 {name=MRHN L=8 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 2150 0 0 {name=l39 lab=R2A_30}
C {lab_pin.sym} 2280 2310 0 0 {name=l40 lab=X0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2620 2150 0 0 {name=MRHIP L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 2310 0 0 {name=MRHIN L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2470 2190 0 0 {name=l41 lab=H}
C {lab_pin.sym} 2740 2230 0 1 {name=l42 lab=HB}
C {lab_pin.sym} 2280 2090 0 0 {name=l43 lab=VREC}
C {lab_pin.sym} 2280 2390 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 2190 0 0 {name=MRU L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 2280 0 0 {name=MRUH L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 2370 0 0 {name=MRUS L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3380 2130 0 1 {name=l45 lab=VREC}
C {lab_pin.sym} 3100 2190 0 0 {name=l46 lab=Y}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 2490 0 0 {name=MRDS L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3080 2430 0 0 {name=l47 lab=SB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3460 2490 0 0 {name=MRL L=8 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3400 2490 0 0 {name=l48 lab=X0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3680 2500 0 0 {name=CD_1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3960 2490 0 1 {name=MRDH L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3960 2580 0 1 {name=MRD L=8 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 2390 0 0 {name=l49 lab=D}
C {lab_pin.sym} 4040 2580 0 1 {name=l50 lab=X1}
C {lab_pin.sym} 2980 2080 0 0 {name=l51 lab=HB}
C {lab_pin.sym} 3140 2670 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4460 2150 0 0 {name=MRDIP L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4460 2310 0 0 {name=MRDIN L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4360 2230 0 0 {name=l53 lab=D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4760 2150 0 0 {name=MROP L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4760 2310 0 0 {name=MRON L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4600 2190 0 0 {name=l54 lab=DB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4980 2300 0 0 {name=CR_1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5120 2190 0 0 {name=l55 lab=READY}
C {lab_pin.sym} 4400 2090 0 0 {name=l56 lab=VREC}
C {lab_pin.sym} 4400 2390 0 0 {name=l57 lab=VSS}
