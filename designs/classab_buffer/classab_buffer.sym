v {xschem version=3.4.7 file_version=1.3
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
F {}
E {}
L 4 -80 -60 -80 60 {}
L 4 -80 -60 80 0 {}
L 4 -80 60 80 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=inout}
T {VDD} 5 -47.5 0 0 0.2 0.2 {layer=7}
T {VSS} 5 32.5 0 0 0.2 0.2 {layer=7}
T {+} -75 -37.5 0 0 0.2 0.2 {layer=7}
T {-} -75 -7.5 0 0 0.2 0.2 {layer=7}
T {OUT} 55 -17.5 0 1 0.2 0.2 {layer=7}
T {IBIAS} -75 22.5 0 0 0.15 0.15 {layer=7}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} 15 -80 0 0 0.2 0.2 {}
