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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 100 0 80 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PD dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VM dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VIP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VIN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {VDD} 5 -77.5 0 0 0.2 0.2 {}
T {VSS} 5 62.5 0 0 0.2 0.2 {}
T {PD} -75 -67.5 0 0 0.2 0.2 {}
T {VM} -75 -27.5 0 0 0.2 0.2 {}
T {VIP} -75 12.5 0 0 0.2 0.2 {}
T {VIN} -75 52.5 0 0 0.2 0.2 {}
T {OUT} 75 -7.5 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} 85 -102.5 0 0 0.25 0.25 {}
