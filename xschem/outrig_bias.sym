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
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
L 4 -140 0 -120 0 {}
L 4 140 -40 120 -40 {}
L 4 140 0 120 0 {}
L 4 140 40 120 40 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=PD dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=VCM dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=VM dir=out}
B 5 137.5 37.5 142.5 42.5 {name=OUTREF dir=out}
T {VDD} 5 -97.5 0 0 0.2 0.2 {}
T {VSS} 5 82.5 0 0 0.2 0.2 {}
T {PD} -115 -7.5 0 0 0.2 0.2 {}
T {VCM} 115 -47.5 0 1 0.2 0.2 {}
T {VM} 115 -7.5 0 1 0.2 0.2 {}
T {OUTREF} 115 32.5 0 1 0.2 0.2 {}
T {@symname} -60 -25 0 0 0.25 0.25 {}
T {@name} 125 -122.5 0 0 0.25 0.25 {}
