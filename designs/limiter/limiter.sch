v {xschem version=3.4.7 file_version=1.2}
T {Written by minshunt draw limiter from designs/limiter/sizing.json. Do not edit: 'make update' rewrites it.} 0 -120 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
B 4 200 40 1340 1060 {fill=false dash=5 group=divider}
B 4 1400 40 2300 1060 {fill=false dash=5 group=bias}
B 4 2360 40 3340 1060 {fill=false dash=5 group="error amplifier"}
B 4 3400 40 3700 1060 {fill=false dash=5 group=shunt}
B 4 3760 40 4700 1060 {fill=false dash=5 group="loop capacitors"}
T {divider: 2 x 19 x 50 um, 0.69 um wide} 200 10 0 0 0.3 0.3 {}
T {bias: 15 x 50 um, 0.35 um wide} 1400 10 0 0 0.3 0.3 {}
T {error amplifier} 2360 10 0 0 0.3 0.3 {}
T {shunt} 3400 10 0 0 0.3 0.3 {}
T {Cff 4 and Cg 3 units of 30 x 30 um} 3760 10 0 0 0.3 0.3 {}
N 0 100 60 100 {}
N 0 160 60 160 {}
N 0 220 60 220 {}
N 460 230 460 250 {}
N 460 310 460 330 {}
N 460 390 460 410 {}
N 460 470 460 490 {}
N 460 550 460 570 {}
N 460 630 460 650 {}
N 460 710 460 730 {}
N 460 790 460 810 {}
N 460 870 460 890 {}
N 460 950 460 970 {}
N 460 970 560 970 {}
N 560 970 560 950 {}
N 560 890 560 870 {}
N 560 810 560 790 {}
N 560 730 560 710 {}
N 560 650 560 630 {}
N 560 570 560 550 {}
N 560 490 560 470 {}
N 560 410 560 390 {}
N 560 330 560 310 {}
N 480 200 510 200 {}
N 480 280 510 280 {}
N 480 360 510 360 {}
N 480 440 510 440 {}
N 480 520 510 520 {}
N 480 600 510 600 {}
N 480 680 510 680 {}
N 480 760 510 760 {}
N 480 840 510 840 {}
N 480 920 510 920 {}
N 540 920 510 920 {}
N 540 840 510 840 {}
N 540 760 510 760 {}
N 540 680 510 680 {}
N 540 600 510 600 {}
N 540 520 510 520 {}
N 540 440 510 440 {}
N 540 360 510 360 {}
N 540 280 510 280 {}
N 510 200 510 920 {}
N 510 200 510 120 {}
N 860 230 860 250 {}
N 860 310 860 330 {}
N 860 390 860 410 {}
N 860 470 860 490 {}
N 860 550 860 570 {}
N 860 630 860 650 {}
N 860 710 860 730 {}
N 860 790 860 810 {}
N 860 870 860 890 {}
N 860 950 860 970 {}
N 860 970 960 970 {}
N 960 970 960 950 {}
N 960 890 960 870 {}
N 960 810 960 790 {}
N 960 730 960 710 {}
N 960 650 960 630 {}
N 960 570 960 550 {}
N 960 490 960 470 {}
N 960 410 960 390 {}
N 960 330 960 310 {}
N 880 200 910 200 {}
N 880 280 910 280 {}
N 880 360 910 360 {}
N 880 440 910 440 {}
N 880 520 910 520 {}
N 880 600 910 600 {}
N 880 680 910 680 {}
N 880 760 910 760 {}
N 880 840 910 840 {}
N 880 920 910 920 {}
N 940 920 910 920 {}
N 940 840 910 840 {}
N 940 760 910 760 {}
N 940 680 910 680 {}
N 940 600 910 600 {}
N 940 520 910 520 {}
N 940 440 910 440 {}
N 940 360 910 360 {}
N 940 280 910 280 {}
N 910 200 910 920 {}
N 910 200 910 120 {}
N 460 170 460 150 {}
N 460 150 400 150 {}
N 510 120 300 120 {}
N 300 120 300 1020 {}
N 260 1020 300 1020 {}
N 560 250 560 150 {}
N 560 150 860 150 {}
N 860 150 860 170 {}
N 710 150 710 90 {}
N 1240 850 1240 870 {}
N 1260 820 1290 820 {}
N 1260 900 1290 900 {}
N 1290 820 1290 900 {}
N 1290 820 1290 760 {}
N 910 120 960 120 {}
N 960 120 960 250 {}
N 960 120 1240 120 {}
N 1240 120 1240 790 {}
N 1290 760 1240 760 {}
N 1240 860 1290 860 {}
N 1240 930 1240 1020 {}
N 1290 900 1290 1020 {}
N 300 1020 1290 1020 {}
N 1660 230 1660 250 {}
N 1660 310 1660 330 {}
N 1660 390 1660 410 {}
N 1660 470 1660 490 {}
N 1660 550 1660 570 {}
N 1660 570 1760 570 {}
N 1760 570 1760 550 {}
N 1760 490 1760 470 {}
N 1760 410 1760 390 {}
N 1760 330 1760 310 {}
N 1760 250 1760 230 {}
N 1760 170 1760 150 {}
N 1760 150 2060 150 {}
N 2060 150 2060 170 {}
N 2060 230 2060 250 {}
N 2060 310 2060 330 {}
N 2060 390 2060 410 {}
N 2060 470 2060 490 {}
N 1680 200 1710 200 {}
N 1680 280 1710 280 {}
N 1680 360 1710 360 {}
N 1680 440 1710 440 {}
N 1680 520 1710 520 {}
N 1740 520 1710 520 {}
N 1740 440 1710 440 {}
N 1740 360 1710 360 {}
N 1740 280 1710 280 {}
N 1740 200 1710 200 {}
N 1710 200 1710 520 {}
N 1710 200 1710 120 {}
N 2080 200 2110 200 {}
N 2080 280 2110 280 {}
N 2080 360 2110 360 {}
N 2080 440 2110 440 {}
N 2080 520 2110 520 {}
N 2110 200 2110 520 {}
N 2110 200 2110 120 {}
N 1710 120 2110 120 {}
N 1660 170 1660 150 {}
N 1660 150 1600 150 {}
N 1710 120 1500 120 {}
N 1500 120 1500 1020 {}
N 1460 1020 1500 1020 {}
N 2060 550 2060 630 {}
N 2020 660 2000 660 {}
N 2000 660 2000 600 {}
N 2000 600 2060 600 {}
N 2060 660 2060 1020 {}
N 1500 1020 2060 1020 {}
N 2060 570 2220 570 {}
N 2540 200 2540 100 {}
N 2740 200 2740 100 {}
N 3000 200 3000 100 {}
N 3200 200 3200 100 {}
N 2420 100 3200 100 {}
N 2740 230 2740 450 {}
N 3000 230 3000 450 {}
N 2580 200 2700 200 {}
N 3040 200 3160 200 {}
N 2640 200 2640 260 {}
N 2640 260 2740 260 {}
N 3100 200 3100 260 {}
N 3100 260 3000 260 {}
N 2700 480 2660 480 {}
N 3040 480 3080 480 {}
N 3040 660 3080 660 {}
N 3000 510 3000 630 {}
N 2740 510 2740 550 {}
N 2740 550 3000 550 {}
N 2740 480 3000 480 {}
N 2870 480 2870 1020 {}
N 3000 660 3000 730 {}
N 3000 730 2870 730 {}
N 2540 230 2540 810 {}
N 2580 840 3160 840 {}
N 2540 780 2610 780 {}
N 2610 780 2610 840 {}
N 3200 230 3200 810 {}
N 2540 840 2540 1020 {}
N 3200 840 3200 1020 {}
N 2420 1020 3200 1020 {}
N 3560 450 3560 100 {}
N 3560 480 3560 1020 {}
N 3500 100 3560 100 {}
N 3500 1020 3560 1020 {}
N 3920 330 3920 100 {}
N 3920 390 3920 480 {}
N 4140 330 4140 100 {}
N 4140 390 4140 480 {}
N 4360 330 4360 100 {}
N 4360 390 4360 480 {}
N 4580 330 4580 100 {}
N 4580 390 4580 480 {}
N 4030 570 4030 480 {}
N 4030 630 4030 1020 {}
N 4250 570 4250 480 {}
N 4250 630 4250 1020 {}
N 4470 570 4470 480 {}
N 4470 630 4470 1020 {}
N 3840 100 4580 100 {}
N 3840 480 4580 480 {}
N 3840 1020 4470 1020 {}
N 3200 480 3520 480 {}
N 3450 480 3450 420 {}
C {iopin.sym} 0 100 0 1 {name=p_VREC lab=VREC}
C {lab_pin.sym} 60 100 0 1 {name=l1 lab=VREC}
C {ipin.sym} 0 160 0 0 {name=p_VREF lab=VREF}
C {lab_pin.sym} 60 160 0 1 {name=l2 lab=VREF}
C {iopin.sym} 0 220 0 1 {name=p_VSS lab=VSS}
C {lab_pin.sym} 60 220 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 200 2 0 {name=RA1 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 280 2 0 {name=RA2 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 360 2 0 {name=RA3 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 440 2 0 {name=RA4 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 520 2 0 {name=RA5 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 600 2 0 {name=RA6 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 680 2 0 {name=RA7 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 760 2 0 {name=RA8 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 840 2 0 {name=RA9 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 920 2 0 {name=RA10 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 920 0 0 {name=RA11 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 840 0 0 {name=RA12 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 760 0 0 {name=RA13 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 680 0 0 {name=RA14 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 600 0 0 {name=RA15 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 520 0 0 {name=RA16 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 440 0 0 {name=RA17 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 360 0 0 {name=RA18 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 280 0 0 {name=RA19 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 200 2 0 {name=RB1 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 280 2 0 {name=RB2 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 360 2 0 {name=RB3 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 440 2 0 {name=RB4 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 520 2 0 {name=RB5 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 600 2 0 {name=RB6 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 680 2 0 {name=RB7 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 760 2 0 {name=RB8 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 840 2 0 {name=RB9 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 920 2 0 {name=RB10 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 920 0 0 {name=RB11 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 840 0 0 {name=RB12 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 760 0 0 {name=RB13 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 680 0 0 {name=RB14 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 600 0 0 {name=RB15 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 520 0 0 {name=RB16 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 440 0 0 {name=RB17 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 360 0 0 {name=RB18 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 280 0 0 {name=RB19 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 150 0 0 {name=l4 lab=VREC}
C {lab_pin.sym} 260 1020 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 710 90 0 1 {name=l6 lab=VB}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1240 820 2 0 {name=RD1 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1240 900 2 0 {name=RD2 L=50 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1660 200 2 0 {name=RC1 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1660 280 2 0 {name=RC2 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1660 360 2 0 {name=RC3 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1660 440 2 0 {name=RC4 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1660 520 2 0 {name=RC5 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 520 0 0 {name=RC6 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 440 0 0 {name=RC7 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 360 0 0 {name=RC8 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 280 0 0 {name=RC9 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 200 0 0 {name=RC10 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2060 200 2 0 {name=RC11 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2060 280 2 0 {name=RC12 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2060 360 2 0 {name=RC13 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2060 440 2 0 {name=RC14 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2060 520 2 0 {name=RC15 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 150 0 0 {name=l7 lab=VREC}
C {lab_pin.sym} 1460 1020 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 660 0 0 {name=MB L=8 W=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l9 lab=NBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 200 0 1 {name=M5 L=8 W=30 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2720 200 0 0 {name=M3 L=8 W=30 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 200 0 1 {name=M4 L=8 W=30 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 200 0 0 {name=M6 L=8 W=30 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 480 0 0 {name=M1 L=4 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3020 480 0 1 {name=M2 L=4 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3020 660 0 1 {name=MT L=8 W=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 840 0 1 {name=M7 L=8 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 840 0 0 {name=M8 L=8 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 100 0 0 {name=l10 lab=VREC}
C {lab_pin.sym} 2660 480 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 3080 480 0 1 {name=l12 lab=VB}
C {lab_pin.sym} 3080 660 0 1 {name=l13 lab=NBIAS}
C {lab_pin.sym} 2420 1020 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3540 480 0 0 {name=MS L=0.5 W=90 nf=9 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3500 100 0 0 {name=l15 lab=VREC}
C {lab_pin.sym} 3500 1020 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 360 2 0 {name=CFF1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4140 360 2 0 {name=CFF2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4360 360 2 0 {name=CFF3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4580 360 2 0 {name=CFF4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4030 600 0 0 {name=CG1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4250 600 0 0 {name=CG2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4470 600 0 0 {name=CG3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3840 100 0 0 {name=l17 lab=VREC}
C {lab_pin.sym} 3840 480 0 0 {name=l18 lab=G}
C {lab_pin.sym} 3840 1020 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 3450 420 0 1 {name=l20 lab=G}
