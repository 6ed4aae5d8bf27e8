v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python -m outrig.xschem --write from the hand sizing. Do not edit by hand.} -400 -260 0 0 0.4 0.4 {}
T {Balanced pair of two squarer cores with one R_L (Outrig architecture, section Squarer core).} -400 -220 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VM}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VIP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VIN}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUT}
T {core A} -160 -130 0 0 0.3 0.3 {}
C {outrig_squarer_core.sym} 0 0 0 0 {name=xa}
N 0 -100 0 -120 {lab=VDD}
C {lab_pin.sym} 0 -120 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 0 100 0 120 {lab=VSS}
C {lab_pin.sym} 0 120 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -100 -40 -120 -40 {lab=PD}
C {lab_pin.sym} -120 -40 0 1 {name=l3 sig_type=std_logic lab=PD}
N -100 0 -120 0 {lab=VM}
C {lab_pin.sym} -120 0 0 1 {name=l4 sig_type=std_logic lab=VM}
N -100 40 -120 40 {lab=VIP}
C {lab_pin.sym} -120 40 0 1 {name=l5 sig_type=std_logic lab=VIP}
N 100 0 120 0 {lab=OUT}
C {lab_pin.sym} 120 0 0 0 {name=l6 sig_type=std_logic lab=OUT}
T {core B} -160 170 0 0 0.3 0.3 {}
C {outrig_squarer_core.sym} 0 300 0 0 {name=xb}
N 0 200 0 180 {lab=VDD}
C {lab_pin.sym} 0 180 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 0 400 0 420 {lab=VSS}
C {lab_pin.sym} 0 420 0 1 {name=l8 sig_type=std_logic lab=VSS}
N -100 260 -120 260 {lab=PD}
C {lab_pin.sym} -120 260 0 1 {name=l9 sig_type=std_logic lab=PD}
N -100 300 -120 300 {lab=VM}
C {lab_pin.sym} -120 300 0 1 {name=l10 sig_type=std_logic lab=VM}
N -100 340 -120 340 {lab=VIN}
C {lab_pin.sym} -120 340 0 1 {name=l11 sig_type=std_logic lab=VIN}
N 100 300 120 300 {lab=OUT}
C {lab_pin.sym} 120 300 0 0 {name=l12 sig_type=std_logic lab=OUT}
T {R_L, 4 x res_high_po 1.41 x 87.4 in series} 340 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -80 0 0 {name=RL_u0 L=87.4 model=res_high_po_1p41 spiceprefix=X mult=1}
N 380 -80 360 -80 {lab=VSS}
C {lab_pin.sym} 360 -80 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 400 -110 400 -130 {lab=VDD}
C {lab_pin.sym} 400 -130 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 400 -50 400 -30 {lab=rl_s1}
N 400 -30 400 -10 {lab=rl_s1}
C {lab_pin.sym} 400 -30 0 0 {name=l15 sig_type=std_logic lab=rl_s1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 20 0 0 {name=RL_u1 L=87.4 model=res_high_po_1p41 spiceprefix=X mult=1}
N 380 20 360 20 {lab=VSS}
C {lab_pin.sym} 360 20 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 400 50 400 70 {lab=rl_s2}
N 400 70 400 90 {lab=rl_s2}
C {lab_pin.sym} 400 70 0 0 {name=l17 sig_type=std_logic lab=rl_s2}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 120 0 0 {name=RL_u2 L=87.4 model=res_high_po_1p41 spiceprefix=X mult=1}
N 380 120 360 120 {lab=VSS}
C {lab_pin.sym} 360 120 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 400 150 400 170 {lab=rl_s3}
N 400 170 400 190 {lab=rl_s3}
C {lab_pin.sym} 400 170 0 0 {name=l19 sig_type=std_logic lab=rl_s3}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 220 0 0 {name=RL_u3 L=87.4 model=res_high_po_1p41 spiceprefix=X mult=1}
N 380 220 360 220 {lab=VSS}
C {lab_pin.sym} 360 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 400 250 400 270 {lab=OUT}
C {lab_pin.sym} 400 270 0 1 {name=l21 sig_type=std_logic lab=OUT}
