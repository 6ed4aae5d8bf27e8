v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VM}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VIN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M5_c0u0 W=5 L=5 nf=1 mult=1
N 20 30 20 50 {lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 20 -30 20 -50 {lab=OUT}
C {lab_pin.sym} 20 -50 0 1 {name=l2 sig_type=std_logic lab=OUT}
