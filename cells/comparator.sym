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
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} 10 185 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 7 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
L 7 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=REFP dir=in}
L 7 -100 40 -80 40 {}
T {REFP} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=REFN dir=in}
L 7 -100 60 -80 60 {}
T {REFN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=LATCH dir=in}
L 7 -100 80 -80 80 {}
T {LATCH} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=PH2 dir=in}
L 7 -100 100 -80 100 {}
T {PH2} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=PH2B dir=in}
L 7 -100 120 -80 120 {}
T {PH2B} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=PH2EB dir=in}
L 7 -100 140 -80 140 {}
T {PH2EB} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VBN dir=in}
L 7 -100 160 -80 160 {}
T {VBN} -75 154 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 7 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 7 0 -40 0 -20 {}
T {VDD} -12 -16 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 7 0 180 0 200 {}
T {VSS} -12 164 0 0 0.2 0.2 {}
