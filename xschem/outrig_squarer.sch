v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python -m outrig.xschem --write from the hand sizing. Do not edit by hand.} -400 -300 0 0 0.4 0.4 {}
T {outrig_squarer: the balanced pair and its bias (Outrig architecture, sections Squarer core and Bias block). VM joins the two.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VIP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VIN}
C {opin.sym} -400 200 0 0 {name=p6 lab=VCM}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUT}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUTREF}
C {outrig_squarer_pair.sym} 0 0 0 0 {name=xpair}
N 0.0 -100.0 0.0 -120.0 {lab=VDD}
C {lab_pin.sym} 0.0 -120.0 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 0.0 100.0 0.0 120.0 {lab=VSS}
C {lab_pin.sym} 0.0 120.0 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -100.0 -60.0 -120.0 -60.0 {lab=PD}
C {lab_pin.sym} -120.0 -60.0 0 1 {name=l3 sig_type=std_logic lab=PD}
N -100.0 -20.0 -120.0 -20.0 {lab=VM}
C {lab_pin.sym} -120.0 -20.0 0 1 {name=l4 sig_type=std_logic lab=VM}
N -100.0 20.0 -120.0 20.0 {lab=VIP}
C {lab_pin.sym} -120.0 20.0 0 1 {name=l5 sig_type=std_logic lab=VIP}
N -100.0 60.0 -120.0 60.0 {lab=VIN}
C {lab_pin.sym} -120.0 60.0 0 1 {name=l6 sig_type=std_logic lab=VIN}
N 100.0 0.0 120.0 0.0 {lab=OUT}
C {lab_pin.sym} 120.0 0.0 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {outrig_bias.sym} 0 400 0 0 {name=xbias}
N 0.0 280.0 0.0 260.0 {lab=VDD}
C {lab_pin.sym} 0.0 260.0 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 0.0 520.0 0.0 540.0 {lab=VSS}
C {lab_pin.sym} 0.0 540.0 0 1 {name=l9 sig_type=std_logic lab=VSS}
N -140.0 400.0 -160.0 400.0 {lab=PD}
C {lab_pin.sym} -160.0 400.0 0 1 {name=l10 sig_type=std_logic lab=PD}
N 140.0 360.0 160.0 360.0 {lab=VCM}
C {lab_pin.sym} 160.0 360.0 0 0 {name=l11 sig_type=std_logic lab=VCM}
N 140.0 400.0 160.0 400.0 {lab=VM}
C {lab_pin.sym} 160.0 400.0 0 0 {name=l12 sig_type=std_logic lab=VM}
N 140.0 440.0 160.0 440.0 {lab=OUTREF}
C {lab_pin.sym} 160.0 440.0 0 0 {name=l13 sig_type=std_logic lab=OUTREF}
