v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
T {@symname} -60 130 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREFP dir=in}
T {VREFP} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VREFN dir=in}
T {VREFN} -95 14 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=T1 dir=out}
T {T1} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=T2 dir=out}
T {T2} 95 14 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=T3 dir=out}
T {T3} 95 34 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=T4 dir=out}
T {T4} 95 54 0 1 0.2 0.2 {}
L 7 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=VCMI dir=out}
T {VCMI} 95 74 0 1 0.2 0.2 {}
L 7 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=VSS dir=inout}
T {VSS} 95 94 0 1 0.2 0.2 {}
