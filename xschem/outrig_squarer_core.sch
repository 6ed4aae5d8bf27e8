v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python -m outrig.hand.schematic --write from the hand sizing. Do not edit by hand.} -400 -200 0 0 0.4 0.4 {}
T {Squarer core (Outrig architecture, section Squarer core). R_L sits outside the core, on OUT of the balanced pair.} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VM}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VIN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
T {M3, pfet_g5v0d10v5, 2 x 3 of 8/3} -100 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=M3_c0u0 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N -40 100 -20 100 {lab=n1}
N 20 100 150 100 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M3_c0u1 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N -40 200 -20 200 {lab=n1}
N 20 200 150 200 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=M3_c0u2 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N -40 300 -20 300 {lab=n1}
N 20 300 150 300 {lab=VDD}
N 20 70 20 50 {lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 130 20 150 {lab=m3_c0s1}
N 20 150 20 170 {lab=m3_c0s1}
C {lab_pin.sym} 20 150 0 1 {name=l2 sig_type=std_logic lab=m3_c0s1}
N 20 230 20 250 {lab=m3_c0s2}
N 20 250 20 270 {lab=m3_c0s2}
C {lab_pin.sym} 20 250 0 1 {name=l3 sig_type=std_logic lab=m3_c0s2}
N 20 330 20 350 {lab=n1}
C {lab_pin.sym} 20 350 0 1 {name=l4 sig_type=std_logic lab=n1}
N -40 100 -40 200 {lab=n1}
N -40 200 -40 300 {lab=n1}
N -40 300 -40 350 {lab=n1}
C {lab_pin.sym} -40 350 0 0 {name=l5 sig_type=std_logic lab=n1}
N 150 50 150 100 {lab=VDD}
N 150 100 150 200 {lab=VDD}
N 150 200 150 300 {lab=VDD}
C {lab_pin.sym} 150 50 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 100 0 0 {name=M3_c1u0 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 100 240 100 {lab=n1}
N 280 100 410 100 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 200 0 0 {name=M3_c1u1 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 200 240 200 {lab=n1}
N 280 200 410 200 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 300 0 0 {name=M3_c1u2 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 300 240 300 {lab=n1}
N 280 300 410 300 {lab=VDD}
N 280 70 280 50 {lab=VDD}
C {lab_pin.sym} 280 50 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 280 130 280 150 {lab=m3_c1s1}
N 280 150 280 170 {lab=m3_c1s1}
C {lab_pin.sym} 280 150 0 1 {name=l8 sig_type=std_logic lab=m3_c1s1}
N 280 230 280 250 {lab=m3_c1s2}
N 280 250 280 270 {lab=m3_c1s2}
C {lab_pin.sym} 280 250 0 1 {name=l9 sig_type=std_logic lab=m3_c1s2}
N 280 330 280 350 {lab=n1}
C {lab_pin.sym} 280 350 0 1 {name=l10 sig_type=std_logic lab=n1}
N 220 100 220 200 {lab=n1}
N 220 200 220 300 {lab=n1}
N 220 300 220 350 {lab=n1}
C {lab_pin.sym} 220 350 0 0 {name=l11 sig_type=std_logic lab=n1}
N 410 50 410 100 {lab=VDD}
N 410 100 410 200 {lab=VDD}
N 410 200 410 300 {lab=VDD}
C {lab_pin.sym} 410 50 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {M1, nfet_g5v0d10v5, 2 x 3 of 5/5} -100 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M1_c0u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 800 -20 800 {lab=VIN}
N 20 800 150 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=M1_c0u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 700 -20 700 {lab=VIN}
N 20 700 150 700 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M1_c0u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 600 -20 600 {lab=VIN}
N 20 600 150 600 {lab=VSS}
N 20 830 20 850 {lab=n2}
C {lab_pin.sym} 20 850 0 1 {name=l13 sig_type=std_logic lab=n2}
N 20 770 20 750 {lab=m1_c0s1}
N 20 750 20 730 {lab=m1_c0s1}
C {lab_pin.sym} 20 750 0 1 {name=l14 sig_type=std_logic lab=m1_c0s1}
N 20 670 20 650 {lab=m1_c0s2}
N 20 650 20 630 {lab=m1_c0s2}
C {lab_pin.sym} 20 650 0 1 {name=l15 sig_type=std_logic lab=m1_c0s2}
N 20 570 20 550 {lab=n1}
C {lab_pin.sym} 20 550 0 1 {name=l16 sig_type=std_logic lab=n1}
N -40 800 -40 700 {lab=VIN}
N -40 700 -40 600 {lab=VIN}
N -40 600 -40 550 {lab=VIN}
C {lab_pin.sym} -40 550 0 0 {name=l17 sig_type=std_logic lab=VIN}
N 150 850 150 800 {lab=VSS}
N 150 800 150 700 {lab=VSS}
N 150 700 150 600 {lab=VSS}
C {lab_pin.sym} 150 850 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 800 0 0 {name=M1_c1u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 800 240 800 {lab=VIN}
N 280 800 410 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 700 0 0 {name=M1_c1u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 700 240 700 {lab=VIN}
N 280 700 410 700 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 600 0 0 {name=M1_c1u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 600 240 600 {lab=VIN}
N 280 600 410 600 {lab=VSS}
N 280 830 280 850 {lab=n2}
C {lab_pin.sym} 280 850 0 1 {name=l19 sig_type=std_logic lab=n2}
N 280 770 280 750 {lab=m1_c1s1}
N 280 750 280 730 {lab=m1_c1s1}
C {lab_pin.sym} 280 750 0 1 {name=l20 sig_type=std_logic lab=m1_c1s1}
N 280 670 280 650 {lab=m1_c1s2}
N 280 650 280 630 {lab=m1_c1s2}
C {lab_pin.sym} 280 650 0 1 {name=l21 sig_type=std_logic lab=m1_c1s2}
N 280 570 280 550 {lab=n1}
C {lab_pin.sym} 280 550 0 1 {name=l22 sig_type=std_logic lab=n1}
N 220 800 220 700 {lab=VIN}
N 220 700 220 600 {lab=VIN}
N 220 600 220 550 {lab=VIN}
C {lab_pin.sym} 220 550 0 0 {name=l23 sig_type=std_logic lab=VIN}
N 410 850 410 800 {lab=VSS}
N 410 800 410 700 {lab=VSS}
N 410 700 410 600 {lab=VSS}
C {lab_pin.sym} 410 850 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {M2, nfet_g5v0d10v5, 2 x 3 of 5/5} -100 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=M2_c0u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 1300 -20 1300 {lab=n2}
N 20 1300 150 1300 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M2_c0u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 1200 -20 1200 {lab=n2}
N 20 1200 150 1200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=M2_c0u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 1100 -20 1100 {lab=n2}
N 20 1100 150 1100 {lab=VSS}
N 20 1330 20 1350 {lab=VSS}
C {lab_pin.sym} 20 1350 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 20 1270 20 1250 {lab=m2_c0s1}
N 20 1250 20 1230 {lab=m2_c0s1}
C {lab_pin.sym} 20 1250 0 1 {name=l26 sig_type=std_logic lab=m2_c0s1}
N 20 1170 20 1150 {lab=m2_c0s2}
N 20 1150 20 1130 {lab=m2_c0s2}
C {lab_pin.sym} 20 1150 0 1 {name=l27 sig_type=std_logic lab=m2_c0s2}
N 20 1070 20 1050 {lab=n2}
C {lab_pin.sym} 20 1050 0 1 {name=l28 sig_type=std_logic lab=n2}
N -40 1300 -40 1200 {lab=n2}
N -40 1200 -40 1100 {lab=n2}
N -40 1100 -40 1050 {lab=n2}
C {lab_pin.sym} -40 1050 0 0 {name=l29 sig_type=std_logic lab=n2}
N 150 1350 150 1300 {lab=VSS}
N 150 1300 150 1200 {lab=VSS}
N 150 1200 150 1100 {lab=VSS}
C {lab_pin.sym} 150 1350 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1300 0 0 {name=M2_c1u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 1300 240 1300 {lab=n2}
N 280 1300 410 1300 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1200 0 0 {name=M2_c1u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 1200 240 1200 {lab=n2}
N 280 1200 410 1200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1100 0 0 {name=M2_c1u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 1100 240 1100 {lab=n2}
N 280 1100 410 1100 {lab=VSS}
N 280 1330 280 1350 {lab=VSS}
C {lab_pin.sym} 280 1350 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 280 1270 280 1250 {lab=m2_c1s1}
N 280 1250 280 1230 {lab=m2_c1s1}
C {lab_pin.sym} 280 1250 0 1 {name=l32 sig_type=std_logic lab=m2_c1s1}
N 280 1170 280 1150 {lab=m2_c1s2}
N 280 1150 280 1130 {lab=m2_c1s2}
C {lab_pin.sym} 280 1150 0 1 {name=l33 sig_type=std_logic lab=m2_c1s2}
N 280 1070 280 1050 {lab=n2}
C {lab_pin.sym} 280 1050 0 1 {name=l34 sig_type=std_logic lab=n2}
N 220 1300 220 1200 {lab=n2}
N 220 1200 220 1100 {lab=n2}
N 220 1100 220 1050 {lab=n2}
C {lab_pin.sym} 220 1050 0 0 {name=l35 sig_type=std_logic lab=n2}
N 410 1350 410 1300 {lab=VSS}
N 410 1300 410 1200 {lab=VSS}
N 410 1200 410 1100 {lab=VSS}
C {lab_pin.sym} 410 1350 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M4, nfet_g5v0d10v5, 2 x 3 of 5/5} 620 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 800 0 0 {name=M4_c0u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 680 800 700 800 {lab=n1}
N 740 800 870 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 700 0 0 {name=M4_c0u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 680 700 700 700 {lab=n1}
N 740 700 870 700 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 600 0 0 {name=M4_c0u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 680 600 700 600 {lab=n1}
N 740 600 870 600 {lab=VSS}
N 740 830 740 850 {lab=VM}
C {lab_pin.sym} 740 850 0 1 {name=l37 sig_type=std_logic lab=VM}
N 740 770 740 750 {lab=m4_c0s1}
N 740 750 740 730 {lab=m4_c0s1}
C {lab_pin.sym} 740 750 0 1 {name=l38 sig_type=std_logic lab=m4_c0s1}
N 740 670 740 650 {lab=m4_c0s2}
N 740 650 740 630 {lab=m4_c0s2}
C {lab_pin.sym} 740 650 0 1 {name=l39 sig_type=std_logic lab=m4_c0s2}
N 740 570 740 550 {lab=OUT}
C {lab_pin.sym} 740 550 0 1 {name=l40 sig_type=std_logic lab=OUT}
N 680 800 680 700 {lab=n1}
N 680 700 680 600 {lab=n1}
N 680 600 680 550 {lab=n1}
C {lab_pin.sym} 680 550 0 0 {name=l41 sig_type=std_logic lab=n1}
N 870 850 870 800 {lab=VSS}
N 870 800 870 700 {lab=VSS}
N 870 700 870 600 {lab=VSS}
C {lab_pin.sym} 870 850 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 800 0 0 {name=M4_c1u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 940 800 960 800 {lab=n1}
N 1000 800 1130 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 700 0 0 {name=M4_c1u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 940 700 960 700 {lab=n1}
N 1000 700 1130 700 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 600 0 0 {name=M4_c1u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 940 600 960 600 {lab=n1}
N 1000 600 1130 600 {lab=VSS}
N 1000 830 1000 850 {lab=VM}
C {lab_pin.sym} 1000 850 0 1 {name=l43 sig_type=std_logic lab=VM}
N 1000 770 1000 750 {lab=m4_c1s1}
N 1000 750 1000 730 {lab=m4_c1s1}
C {lab_pin.sym} 1000 750 0 1 {name=l44 sig_type=std_logic lab=m4_c1s1}
N 1000 670 1000 650 {lab=m4_c1s2}
N 1000 650 1000 630 {lab=m4_c1s2}
C {lab_pin.sym} 1000 650 0 1 {name=l45 sig_type=std_logic lab=m4_c1s2}
N 1000 570 1000 550 {lab=OUT}
C {lab_pin.sym} 1000 550 0 1 {name=l46 sig_type=std_logic lab=OUT}
N 940 800 940 700 {lab=n1}
N 940 700 940 600 {lab=n1}
N 940 600 940 550 {lab=n1}
C {lab_pin.sym} 940 550 0 0 {name=l47 sig_type=std_logic lab=n1}
N 1130 850 1130 800 {lab=VSS}
N 1130 800 1130 700 {lab=VSS}
N 1130 700 1130 600 {lab=VSS}
C {lab_pin.sym} 1130 850 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {M5, nfet_g5v0d10v5, 2 x 3 of 5/5} 620 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1300 0 0 {name=M5_c0u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 680 1300 700 1300 {lab=n2}
N 740 1300 870 1300 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1200 0 0 {name=M5_c0u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 680 1200 700 1200 {lab=n2}
N 740 1200 870 1200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1100 0 0 {name=M5_c0u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 680 1100 700 1100 {lab=n2}
N 740 1100 870 1100 {lab=VSS}
N 740 1330 740 1350 {lab=VSS}
C {lab_pin.sym} 740 1350 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 740 1270 740 1250 {lab=m5_c0s1}
N 740 1250 740 1230 {lab=m5_c0s1}
C {lab_pin.sym} 740 1250 0 1 {name=l50 sig_type=std_logic lab=m5_c0s1}
N 740 1170 740 1150 {lab=m5_c0s2}
N 740 1150 740 1130 {lab=m5_c0s2}
C {lab_pin.sym} 740 1150 0 1 {name=l51 sig_type=std_logic lab=m5_c0s2}
N 740 1070 740 1050 {lab=OUT}
C {lab_pin.sym} 740 1050 0 1 {name=l52 sig_type=std_logic lab=OUT}
N 680 1300 680 1200 {lab=n2}
N 680 1200 680 1100 {lab=n2}
N 680 1100 680 1050 {lab=n2}
C {lab_pin.sym} 680 1050 0 0 {name=l53 sig_type=std_logic lab=n2}
N 870 1350 870 1300 {lab=VSS}
N 870 1300 870 1200 {lab=VSS}
N 870 1200 870 1100 {lab=VSS}
C {lab_pin.sym} 870 1350 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1300 0 0 {name=M5_c1u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 940 1300 960 1300 {lab=n2}
N 1000 1300 1130 1300 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1200 0 0 {name=M5_c1u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 940 1200 960 1200 {lab=n2}
N 1000 1200 1130 1200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1100 0 0 {name=M5_c1u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 940 1100 960 1100 {lab=n2}
N 1000 1100 1130 1100 {lab=VSS}
N 1000 1330 1000 1350 {lab=VSS}
C {lab_pin.sym} 1000 1350 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1000 1270 1000 1250 {lab=m5_c1s1}
N 1000 1250 1000 1230 {lab=m5_c1s1}
C {lab_pin.sym} 1000 1250 0 1 {name=l56 sig_type=std_logic lab=m5_c1s1}
N 1000 1170 1000 1150 {lab=m5_c1s2}
N 1000 1150 1000 1130 {lab=m5_c1s2}
C {lab_pin.sym} 1000 1150 0 1 {name=l57 sig_type=std_logic lab=m5_c1s2}
N 1000 1070 1000 1050 {lab=OUT}
C {lab_pin.sym} 1000 1050 0 1 {name=l58 sig_type=std_logic lab=OUT}
N 940 1300 940 1200 {lab=n2}
N 940 1200 940 1100 {lab=n2}
N 940 1100 940 1050 {lab=n2}
C {lab_pin.sym} 940 1050 0 0 {name=l59 sig_type=std_logic lab=n2}
N 1130 1350 1130 1300 {lab=VSS}
N 1130 1300 1130 1200 {lab=VSS}
N 1130 1200 1130 1100 {lab=VSS}
C {lab_pin.sym} 1130 1350 0 1 {name=l60 sig_type=std_logic lab=VSS}
