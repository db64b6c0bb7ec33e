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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 40 -80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=inout}
T {VDD} 5 -57.5 0 0 0.2 0.2 {layer=7}
T {VSS} 5 42.5 0 0 0.2 0.2 {layer=7}
T {INP} -55 -37.5 0 0 0.2 0.2 {layer=7}
T {INN} -55 -7.5 0 0 0.2 0.2 {layer=7}
T {OUTP} 75 -27.5 0 1 0.2 0.2 {layer=7}
T {OUTN} 75 12.5 0 1 0.2 0.2 {layer=7}
T {IBIAS} -75 32.5 0 0 0.2 0.2 {layer=7}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
