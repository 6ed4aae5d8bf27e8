v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python -m outrig.xschem --write from the hand sizing. Do not edit by hand.} -400 -200 0 0 0.4 0.4 {}
T {Squarer core (Outrig architecture, section Squarer core). R_L sits outside the core, on OUT of the balanced pair. PD high opens MSW and pulls n1 and n2 to VSS.} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VM}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VIN}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUT}
T {M3, pfet_g5v0d10v5, 4 x 3 of 8/3} -100 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=M3_c0u0 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N -40 100 -20 100 {lab=n1}
N 20 100 150 100 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M3_c0u1 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N -40 200 -20 200 {lab=n1}
N 20 200 150 200 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=M3_c0u2 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N -40 300 -20 300 {lab=n1}
N 20 300 150 300 {lab=VDD}
N 20 70 20 50 {lab=s3}
C {lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=s3}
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
N 280 70 280 50 {lab=s3}
C {lab_pin.sym} 280 50 0 1 {name=l7 sig_type=std_logic lab=s3}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 100 0 0 {name=M3_c2u0 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 480 100 500 100 {lab=n1}
N 540 100 670 100 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 200 0 0 {name=M3_c2u1 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 480 200 500 200 {lab=n1}
N 540 200 670 200 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 300 0 0 {name=M3_c2u2 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 480 300 500 300 {lab=n1}
N 540 300 670 300 {lab=VDD}
N 540 70 540 50 {lab=s3}
C {lab_pin.sym} 540 50 0 1 {name=l13 sig_type=std_logic lab=s3}
N 540 130 540 150 {lab=m3_c2s1}
N 540 150 540 170 {lab=m3_c2s1}
C {lab_pin.sym} 540 150 0 1 {name=l14 sig_type=std_logic lab=m3_c2s1}
N 540 230 540 250 {lab=m3_c2s2}
N 540 250 540 270 {lab=m3_c2s2}
C {lab_pin.sym} 540 250 0 1 {name=l15 sig_type=std_logic lab=m3_c2s2}
N 540 330 540 350 {lab=n1}
C {lab_pin.sym} 540 350 0 1 {name=l16 sig_type=std_logic lab=n1}
N 480 100 480 200 {lab=n1}
N 480 200 480 300 {lab=n1}
N 480 300 480 350 {lab=n1}
C {lab_pin.sym} 480 350 0 0 {name=l17 sig_type=std_logic lab=n1}
N 670 50 670 100 {lab=VDD}
N 670 100 670 200 {lab=VDD}
N 670 200 670 300 {lab=VDD}
C {lab_pin.sym} 670 50 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 100 0 0 {name=M3_c3u0 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 740 100 760 100 {lab=n1}
N 800 100 930 100 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 200 0 0 {name=M3_c3u1 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 740 200 760 200 {lab=n1}
N 800 200 930 200 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 300 0 0 {name=M3_c3u2 W=8 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 740 300 760 300 {lab=n1}
N 800 300 930 300 {lab=VDD}
N 800 70 800 50 {lab=s3}
C {lab_pin.sym} 800 50 0 1 {name=l19 sig_type=std_logic lab=s3}
N 800 130 800 150 {lab=m3_c3s1}
N 800 150 800 170 {lab=m3_c3s1}
C {lab_pin.sym} 800 150 0 1 {name=l20 sig_type=std_logic lab=m3_c3s1}
N 800 230 800 250 {lab=m3_c3s2}
N 800 250 800 270 {lab=m3_c3s2}
C {lab_pin.sym} 800 250 0 1 {name=l21 sig_type=std_logic lab=m3_c3s2}
N 800 330 800 350 {lab=n1}
C {lab_pin.sym} 800 350 0 1 {name=l22 sig_type=std_logic lab=n1}
N 740 100 740 200 {lab=n1}
N 740 200 740 300 {lab=n1}
N 740 300 740 350 {lab=n1}
C {lab_pin.sym} 740 350 0 0 {name=l23 sig_type=std_logic lab=n1}
N 930 50 930 100 {lab=VDD}
N 930 100 930 200 {lab=VDD}
N 930 200 930 300 {lab=VDD}
C {lab_pin.sym} 930 50 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {M1, nfet_g5v0d10v5, 2 x 4 of 5/5} -100 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=M1_c0u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 1000 -20 1000 {lab=VIN}
N 20 1000 150 1000 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=M1_c0u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 900 -20 900 {lab=VIN}
N 20 900 150 900 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M1_c0u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 800 -20 800 {lab=VIN}
N 20 800 150 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=M1_c0u3 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 700 -20 700 {lab=VIN}
N 20 700 150 700 {lab=VSS}
N 20 1030 20 1050 {lab=n2}
C {lab_pin.sym} 20 1050 0 1 {name=l25 sig_type=std_logic lab=n2}
N 20 970 20 950 {lab=m1_c0s1}
N 20 950 20 930 {lab=m1_c0s1}
C {lab_pin.sym} 20 950 0 1 {name=l26 sig_type=std_logic lab=m1_c0s1}
N 20 870 20 850 {lab=m1_c0s2}
N 20 850 20 830 {lab=m1_c0s2}
C {lab_pin.sym} 20 850 0 1 {name=l27 sig_type=std_logic lab=m1_c0s2}
N 20 770 20 750 {lab=m1_c0s3}
N 20 750 20 730 {lab=m1_c0s3}
C {lab_pin.sym} 20 750 0 1 {name=l28 sig_type=std_logic lab=m1_c0s3}
N 20 670 20 650 {lab=n1}
C {lab_pin.sym} 20 650 0 1 {name=l29 sig_type=std_logic lab=n1}
N -40 1000 -40 900 {lab=VIN}
N -40 900 -40 800 {lab=VIN}
N -40 800 -40 700 {lab=VIN}
N -40 700 -40 650 {lab=VIN}
C {lab_pin.sym} -40 650 0 0 {name=l30 sig_type=std_logic lab=VIN}
N 150 1050 150 1000 {lab=VSS}
N 150 1000 150 900 {lab=VSS}
N 150 900 150 800 {lab=VSS}
N 150 800 150 700 {lab=VSS}
C {lab_pin.sym} 150 1050 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1000 0 0 {name=M1_c1u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 1000 240 1000 {lab=VIN}
N 280 1000 410 1000 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 900 0 0 {name=M1_c1u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 900 240 900 {lab=VIN}
N 280 900 410 900 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 800 0 0 {name=M1_c1u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 800 240 800 {lab=VIN}
N 280 800 410 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 700 0 0 {name=M1_c1u3 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 700 240 700 {lab=VIN}
N 280 700 410 700 {lab=VSS}
N 280 1030 280 1050 {lab=n2}
C {lab_pin.sym} 280 1050 0 1 {name=l32 sig_type=std_logic lab=n2}
N 280 970 280 950 {lab=m1_c1s1}
N 280 950 280 930 {lab=m1_c1s1}
C {lab_pin.sym} 280 950 0 1 {name=l33 sig_type=std_logic lab=m1_c1s1}
N 280 870 280 850 {lab=m1_c1s2}
N 280 850 280 830 {lab=m1_c1s2}
C {lab_pin.sym} 280 850 0 1 {name=l34 sig_type=std_logic lab=m1_c1s2}
N 280 770 280 750 {lab=m1_c1s3}
N 280 750 280 730 {lab=m1_c1s3}
C {lab_pin.sym} 280 750 0 1 {name=l35 sig_type=std_logic lab=m1_c1s3}
N 280 670 280 650 {lab=n1}
C {lab_pin.sym} 280 650 0 1 {name=l36 sig_type=std_logic lab=n1}
N 220 1000 220 900 {lab=VIN}
N 220 900 220 800 {lab=VIN}
N 220 800 220 700 {lab=VIN}
N 220 700 220 650 {lab=VIN}
C {lab_pin.sym} 220 650 0 0 {name=l37 sig_type=std_logic lab=VIN}
N 410 1050 410 1000 {lab=VSS}
N 410 1000 410 900 {lab=VSS}
N 410 900 410 800 {lab=VSS}
N 410 800 410 700 {lab=VSS}
C {lab_pin.sym} 410 1050 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {M2, nfet_g5v0d10v5, 2 x 4 of 5/5} -100 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=M2_c0u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 1600 -20 1600 {lab=n2}
N 20 1600 150 1600 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=M2_c0u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 1500 -20 1500 {lab=n2}
N 20 1500 150 1500 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=M2_c0u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 1400 -20 1400 {lab=n2}
N 20 1400 150 1400 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=M2_c0u3 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -40 1300 -20 1300 {lab=n2}
N 20 1300 150 1300 {lab=VSS}
N 20 1630 20 1650 {lab=VSS}
C {lab_pin.sym} 20 1650 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 20 1570 20 1550 {lab=m2_c0s1}
N 20 1550 20 1530 {lab=m2_c0s1}
C {lab_pin.sym} 20 1550 0 1 {name=l40 sig_type=std_logic lab=m2_c0s1}
N 20 1470 20 1450 {lab=m2_c0s2}
N 20 1450 20 1430 {lab=m2_c0s2}
C {lab_pin.sym} 20 1450 0 1 {name=l41 sig_type=std_logic lab=m2_c0s2}
N 20 1370 20 1350 {lab=m2_c0s3}
N 20 1350 20 1330 {lab=m2_c0s3}
C {lab_pin.sym} 20 1350 0 1 {name=l42 sig_type=std_logic lab=m2_c0s3}
N 20 1270 20 1250 {lab=n2}
C {lab_pin.sym} 20 1250 0 1 {name=l43 sig_type=std_logic lab=n2}
N -40 1600 -40 1500 {lab=n2}
N -40 1500 -40 1400 {lab=n2}
N -40 1400 -40 1300 {lab=n2}
N -40 1300 -40 1250 {lab=n2}
C {lab_pin.sym} -40 1250 0 0 {name=l44 sig_type=std_logic lab=n2}
N 150 1650 150 1600 {lab=VSS}
N 150 1600 150 1500 {lab=VSS}
N 150 1500 150 1400 {lab=VSS}
N 150 1400 150 1300 {lab=VSS}
C {lab_pin.sym} 150 1650 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1600 0 0 {name=M2_c1u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 1600 240 1600 {lab=n2}
N 280 1600 410 1600 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1500 0 0 {name=M2_c1u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 1500 240 1500 {lab=n2}
N 280 1500 410 1500 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1400 0 0 {name=M2_c1u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 1400 240 1400 {lab=n2}
N 280 1400 410 1400 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1300 0 0 {name=M2_c1u3 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 1300 240 1300 {lab=n2}
N 280 1300 410 1300 {lab=VSS}
N 280 1630 280 1650 {lab=VSS}
C {lab_pin.sym} 280 1650 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 280 1570 280 1550 {lab=m2_c1s1}
N 280 1550 280 1530 {lab=m2_c1s1}
C {lab_pin.sym} 280 1550 0 1 {name=l47 sig_type=std_logic lab=m2_c1s1}
N 280 1470 280 1450 {lab=m2_c1s2}
N 280 1450 280 1430 {lab=m2_c1s2}
C {lab_pin.sym} 280 1450 0 1 {name=l48 sig_type=std_logic lab=m2_c1s2}
N 280 1370 280 1350 {lab=m2_c1s3}
N 280 1350 280 1330 {lab=m2_c1s3}
C {lab_pin.sym} 280 1350 0 1 {name=l49 sig_type=std_logic lab=m2_c1s3}
N 280 1270 280 1250 {lab=n2}
C {lab_pin.sym} 280 1250 0 1 {name=l50 sig_type=std_logic lab=n2}
N 220 1600 220 1500 {lab=n2}
N 220 1500 220 1400 {lab=n2}
N 220 1400 220 1300 {lab=n2}
N 220 1300 220 1250 {lab=n2}
C {lab_pin.sym} 220 1250 0 0 {name=l51 sig_type=std_logic lab=n2}
N 410 1650 410 1600 {lab=VSS}
N 410 1600 410 1500 {lab=VSS}
N 410 1500 410 1400 {lab=VSS}
N 410 1400 410 1300 {lab=VSS}
C {lab_pin.sym} 410 1650 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MSW, pfet_g5v0d10v5, 2 x 1 of 2.5/0.5} 1140 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 100 0 0 {name=MSW_c0u0 W=2.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1200 100 1220 100 {lab=PD}
N 1260 100 1390 100 {lab=VDD}
N 1260 70 1260 50 {lab=VDD}
C {lab_pin.sym} 1260 50 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 1260 130 1260 150 {lab=s3}
C {lab_pin.sym} 1260 150 0 1 {name=l54 sig_type=std_logic lab=s3}
N 1200 100 1200 150 {lab=PD}
C {lab_pin.sym} 1200 150 0 0 {name=l55 sig_type=std_logic lab=PD}
N 1390 50 1390 100 {lab=VDD}
C {lab_pin.sym} 1390 50 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 100 0 0 {name=MSW_c1u0 W=2.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1460 100 1480 100 {lab=PD}
N 1520 100 1650 100 {lab=VDD}
N 1520 70 1520 50 {lab=VDD}
C {lab_pin.sym} 1520 50 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 1520 130 1520 150 {lab=s3}
C {lab_pin.sym} 1520 150 0 1 {name=l58 sig_type=std_logic lab=s3}
N 1460 100 1460 150 {lab=PD}
C {lab_pin.sym} 1460 150 0 0 {name=l59 sig_type=std_logic lab=PD}
N 1650 50 1650 100 {lab=VDD}
C {lab_pin.sym} 1650 50 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {M4, nfet_g5v0d10v5, 2 x 4 of 5/5} 1140 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1000 0 0 {name=M4_c0u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1200 1000 1220 1000 {lab=n1}
N 1260 1000 1390 1000 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 900 0 0 {name=M4_c0u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1200 900 1220 900 {lab=n1}
N 1260 900 1390 900 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 800 0 0 {name=M4_c0u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1200 800 1220 800 {lab=n1}
N 1260 800 1390 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 700 0 0 {name=M4_c0u3 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1200 700 1220 700 {lab=n1}
N 1260 700 1390 700 {lab=VSS}
N 1260 1030 1260 1050 {lab=VM}
C {lab_pin.sym} 1260 1050 0 1 {name=l61 sig_type=std_logic lab=VM}
N 1260 970 1260 950 {lab=m4_c0s1}
N 1260 950 1260 930 {lab=m4_c0s1}
C {lab_pin.sym} 1260 950 0 1 {name=l62 sig_type=std_logic lab=m4_c0s1}
N 1260 870 1260 850 {lab=m4_c0s2}
N 1260 850 1260 830 {lab=m4_c0s2}
C {lab_pin.sym} 1260 850 0 1 {name=l63 sig_type=std_logic lab=m4_c0s2}
N 1260 770 1260 750 {lab=m4_c0s3}
N 1260 750 1260 730 {lab=m4_c0s3}
C {lab_pin.sym} 1260 750 0 1 {name=l64 sig_type=std_logic lab=m4_c0s3}
N 1260 670 1260 650 {lab=OUT}
C {lab_pin.sym} 1260 650 0 1 {name=l65 sig_type=std_logic lab=OUT}
N 1200 1000 1200 900 {lab=n1}
N 1200 900 1200 800 {lab=n1}
N 1200 800 1200 700 {lab=n1}
N 1200 700 1200 650 {lab=n1}
C {lab_pin.sym} 1200 650 0 0 {name=l66 sig_type=std_logic lab=n1}
N 1390 1050 1390 1000 {lab=VSS}
N 1390 1000 1390 900 {lab=VSS}
N 1390 900 1390 800 {lab=VSS}
N 1390 800 1390 700 {lab=VSS}
C {lab_pin.sym} 1390 1050 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1000 0 0 {name=M4_c1u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1460 1000 1480 1000 {lab=n1}
N 1520 1000 1650 1000 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 900 0 0 {name=M4_c1u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1460 900 1480 900 {lab=n1}
N 1520 900 1650 900 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 800 0 0 {name=M4_c1u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1460 800 1480 800 {lab=n1}
N 1520 800 1650 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 700 0 0 {name=M4_c1u3 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1460 700 1480 700 {lab=n1}
N 1520 700 1650 700 {lab=VSS}
N 1520 1030 1520 1050 {lab=VM}
C {lab_pin.sym} 1520 1050 0 1 {name=l68 sig_type=std_logic lab=VM}
N 1520 970 1520 950 {lab=m4_c1s1}
N 1520 950 1520 930 {lab=m4_c1s1}
C {lab_pin.sym} 1520 950 0 1 {name=l69 sig_type=std_logic lab=m4_c1s1}
N 1520 870 1520 850 {lab=m4_c1s2}
N 1520 850 1520 830 {lab=m4_c1s2}
C {lab_pin.sym} 1520 850 0 1 {name=l70 sig_type=std_logic lab=m4_c1s2}
N 1520 770 1520 750 {lab=m4_c1s3}
N 1520 750 1520 730 {lab=m4_c1s3}
C {lab_pin.sym} 1520 750 0 1 {name=l71 sig_type=std_logic lab=m4_c1s3}
N 1520 670 1520 650 {lab=OUT}
C {lab_pin.sym} 1520 650 0 1 {name=l72 sig_type=std_logic lab=OUT}
N 1460 1000 1460 900 {lab=n1}
N 1460 900 1460 800 {lab=n1}
N 1460 800 1460 700 {lab=n1}
N 1460 700 1460 650 {lab=n1}
C {lab_pin.sym} 1460 650 0 0 {name=l73 sig_type=std_logic lab=n1}
N 1650 1050 1650 1000 {lab=VSS}
N 1650 1000 1650 900 {lab=VSS}
N 1650 900 1650 800 {lab=VSS}
N 1650 800 1650 700 {lab=VSS}
C {lab_pin.sym} 1650 1050 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {M5, nfet_g5v0d10v5, 2 x 4 of 5/5} 1140 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1600 0 0 {name=M5_c0u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1200 1600 1220 1600 {lab=n2}
N 1260 1600 1390 1600 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1500 0 0 {name=M5_c0u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1200 1500 1220 1500 {lab=n2}
N 1260 1500 1390 1500 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1400 0 0 {name=M5_c0u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1200 1400 1220 1400 {lab=n2}
N 1260 1400 1390 1400 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1300 0 0 {name=M5_c0u3 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1200 1300 1220 1300 {lab=n2}
N 1260 1300 1390 1300 {lab=VSS}
N 1260 1630 1260 1650 {lab=VSS}
C {lab_pin.sym} 1260 1650 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 1260 1570 1260 1550 {lab=m5_c0s1}
N 1260 1550 1260 1530 {lab=m5_c0s1}
C {lab_pin.sym} 1260 1550 0 1 {name=l76 sig_type=std_logic lab=m5_c0s1}
N 1260 1470 1260 1450 {lab=m5_c0s2}
N 1260 1450 1260 1430 {lab=m5_c0s2}
C {lab_pin.sym} 1260 1450 0 1 {name=l77 sig_type=std_logic lab=m5_c0s2}
N 1260 1370 1260 1350 {lab=m5_c0s3}
N 1260 1350 1260 1330 {lab=m5_c0s3}
C {lab_pin.sym} 1260 1350 0 1 {name=l78 sig_type=std_logic lab=m5_c0s3}
N 1260 1270 1260 1250 {lab=OUT}
C {lab_pin.sym} 1260 1250 0 1 {name=l79 sig_type=std_logic lab=OUT}
N 1200 1600 1200 1500 {lab=n2}
N 1200 1500 1200 1400 {lab=n2}
N 1200 1400 1200 1300 {lab=n2}
N 1200 1300 1200 1250 {lab=n2}
C {lab_pin.sym} 1200 1250 0 0 {name=l80 sig_type=std_logic lab=n2}
N 1390 1650 1390 1600 {lab=VSS}
N 1390 1600 1390 1500 {lab=VSS}
N 1390 1500 1390 1400 {lab=VSS}
N 1390 1400 1390 1300 {lab=VSS}
C {lab_pin.sym} 1390 1650 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1600 0 0 {name=M5_c1u0 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1460 1600 1480 1600 {lab=n2}
N 1520 1600 1650 1600 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1500 0 0 {name=M5_c1u1 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1460 1500 1480 1500 {lab=n2}
N 1520 1500 1650 1500 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1400 0 0 {name=M5_c1u2 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1460 1400 1480 1400 {lab=n2}
N 1520 1400 1650 1400 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1300 0 0 {name=M5_c1u3 W=5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1460 1300 1480 1300 {lab=n2}
N 1520 1300 1650 1300 {lab=VSS}
N 1520 1630 1520 1650 {lab=VSS}
C {lab_pin.sym} 1520 1650 0 1 {name=l82 sig_type=std_logic lab=VSS}
N 1520 1570 1520 1550 {lab=m5_c1s1}
N 1520 1550 1520 1530 {lab=m5_c1s1}
C {lab_pin.sym} 1520 1550 0 1 {name=l83 sig_type=std_logic lab=m5_c1s1}
N 1520 1470 1520 1450 {lab=m5_c1s2}
N 1520 1450 1520 1430 {lab=m5_c1s2}
C {lab_pin.sym} 1520 1450 0 1 {name=l84 sig_type=std_logic lab=m5_c1s2}
N 1520 1370 1520 1350 {lab=m5_c1s3}
N 1520 1350 1520 1330 {lab=m5_c1s3}
C {lab_pin.sym} 1520 1350 0 1 {name=l85 sig_type=std_logic lab=m5_c1s3}
N 1520 1270 1520 1250 {lab=OUT}
C {lab_pin.sym} 1520 1250 0 1 {name=l86 sig_type=std_logic lab=OUT}
N 1460 1600 1460 1500 {lab=n2}
N 1460 1500 1460 1400 {lab=n2}
N 1460 1400 1460 1300 {lab=n2}
N 1460 1300 1460 1250 {lab=n2}
C {lab_pin.sym} 1460 1250 0 0 {name=l87 sig_type=std_logic lab=n2}
N 1650 1650 1650 1600 {lab=VSS}
N 1650 1600 1650 1500 {lab=VSS}
N 1650 1500 1650 1400 {lab=VSS}
N 1650 1400 1650 1300 {lab=VSS}
C {lab_pin.sym} 1650 1650 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {MPD1, nfet_g5v0d10v5, 1 x 1 of 0.42/0.5} 1860 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 700 0 0 {name=MPD1_c0u0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1920 700 1940 700 {lab=PD}
N 1980 700 2110 700 {lab=VSS}
N 1980 730 1980 750 {lab=VSS}
C {lab_pin.sym} 1980 750 0 1 {name=l89 sig_type=std_logic lab=VSS}
N 1980 670 1980 650 {lab=n1}
C {lab_pin.sym} 1980 650 0 1 {name=l90 sig_type=std_logic lab=n1}
N 1920 700 1920 650 {lab=PD}
C {lab_pin.sym} 1920 650 0 0 {name=l91 sig_type=std_logic lab=PD}
N 2110 750 2110 700 {lab=VSS}
C {lab_pin.sym} 2110 750 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MPD2, nfet_g5v0d10v5, 1 x 1 of 0.42/0.5} 1860 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 1300 0 0 {name=MPD2_c0u0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1920 1300 1940 1300 {lab=PD}
N 1980 1300 2110 1300 {lab=VSS}
N 1980 1330 1980 1350 {lab=VSS}
C {lab_pin.sym} 1980 1350 0 1 {name=l93 sig_type=std_logic lab=VSS}
N 1980 1270 1980 1250 {lab=n2}
C {lab_pin.sym} 1980 1250 0 1 {name=l94 sig_type=std_logic lab=n2}
N 1920 1300 1920 1250 {lab=PD}
C {lab_pin.sym} 1920 1250 0 0 {name=l95 sig_type=std_logic lab=PD}
N 2110 1350 2110 1300 {lab=VSS}
C {lab_pin.sym} 2110 1350 0 1 {name=l96 sig_type=std_logic lab=VSS}
