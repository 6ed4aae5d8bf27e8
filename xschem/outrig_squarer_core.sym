v {xschem version=3.4.7 file_version=1.2}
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
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PD dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VM dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VIN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {VDD} 5 -77.5 0 0 0.2 0.2 {}
T {VSS} 5 62.5 0 0 0.2 0.2 {}
T {PD} -75 -47.5 0 0 0.2 0.2 {}
T {VM} -75 -7.5 0 0 0.2 0.2 {}
T {VIN} -75 32.5 0 0 0.2 0.2 {}
T {OUT} 75 -7.5 0 1 0.2 0.2 {}
T {@symname} -60 -25 0 0 0.25 0.25 {}
T {@name} 85 -102.5 0 0 0.25 0.25 {}
