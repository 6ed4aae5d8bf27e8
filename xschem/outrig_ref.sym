v {xschem version=3.4.7 file_version=1.2
* Written by python -m outrig.xschem --write from the hand sizing. Do not edit by hand.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -360 120 -360 {}
L 4 120 -360 120 360 {}
L 4 120 360 -120 360 {}
L 4 -120 360 -120 -360 {}
L 4 0 -380 0 -360 {}
L 4 0 380 0 360 {}
L 4 -140 0 -120 0 {}
L 4 140 -320 120 -320 {}
L 4 140 -280 120 -280 {}
L 4 140 -240 120 -240 {}
L 4 140 -200 120 -200 {}
L 4 140 -160 120 -160 {}
L 4 140 -120 120 -120 {}
L 4 140 -80 120 -80 {}
L 4 140 -40 120 -40 {}
B 5 -2.5 -382.5 2.5 -377.5 {name=VDD dir=inout}
B 5 -2.5 377.5 2.5 382.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=PD dir=in}
B 5 137.5 -322.5 142.5 -317.5 {name=IVM_P dir=out}
B 5 137.5 -282.5 142.5 -277.5 {name=IVM_N dir=out}
B 5 137.5 -242.5 142.5 -237.5 {name=IVMS_P dir=out}
B 5 137.5 -202.5 142.5 -197.5 {name=IVMS_N dir=out}
B 5 137.5 -162.5 142.5 -157.5 {name=IVMO_P dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=IVMO_N dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=ISRV_P dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=ISRV_N dir=out}
T {VDD} 5 -357.5 0 0 0.2 0.2 {}
T {VSS} 5 342.5 0 0 0.2 0.2 {}
T {PD} -115 -7.5 0 0 0.2 0.2 {}
T {IVM_P} 115 -327.5 0 1 0.2 0.2 {}
T {IVM_N} 115 -287.5 0 1 0.2 0.2 {}
T {IVMS_P} 115 -247.5 0 1 0.2 0.2 {}
T {IVMS_N} 115 -207.5 0 1 0.2 0.2 {}
T {IVMO_P} 115 -167.5 0 1 0.2 0.2 {}
T {IVMO_N} 115 -127.5 0 1 0.2 0.2 {}
T {ISRV_P} 115 -87.5 0 1 0.2 0.2 {}
T {ISRV_N} 115 -47.5 0 1 0.2 0.2 {}
T {@symname} -80 -25 0 0 0.25 0.25 {}
T {@name} 125 -382.5 0 0 0.25 0.25 {}
