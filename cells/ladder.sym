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
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} 10 105 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREFP dir=in}
L 7 -100 0 -80 0 {}
T {VREFP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREFN dir=in}
L 7 -100 20 -80 20 {}
T {VREFN} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=T1 dir=out}
L 7 80 0 100 0 {}
T {T1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=T2 dir=out}
L 7 80 20 100 20 {}
T {T2} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=T3 dir=out}
L 7 80 40 100 40 {}
T {T3} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=T4 dir=out}
L 7 80 60 100 60 {}
T {T4} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VCMI dir=out}
L 7 80 80 100 80 {}
T {VCMI} 75 74 0 1 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 7 0 100 0 120 {}
T {VSS} -12 84 0 0 0.2 0.2 {}
