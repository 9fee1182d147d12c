v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} 10 85 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=in}
L 7 -100 0 -80 0 {}
T {IBIAS} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SPEED dir=in}
L 7 -100 20 -80 20 {}
T {SPEED} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBP dir=out}
L 7 80 0 100 0 {}
T {VBP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VBPC dir=out}
L 7 80 20 100 20 {}
T {VBPC} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VBN dir=out}
L 7 80 40 100 40 {}
T {VBN} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VBNC dir=out}
L 7 80 60 100 60 {}
T {VBNC} 75 54 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 7 0 -40 0 -20 {}
T {VDD} -12 -16 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 0 80 0 100 {}
T {VSS} -12 64 0 0 0.2 0.2 {}
