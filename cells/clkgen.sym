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
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 7 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=PH1 dir=out}
L 7 80 0 100 0 {}
T {PH1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=PH1B dir=out}
L 7 80 20 100 20 {}
T {PH1B} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=PH1E dir=out}
L 7 80 40 100 40 {}
T {PH1E} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=PH1EB dir=out}
L 7 80 60 100 60 {}
T {PH1EB} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=PH2 dir=out}
L 7 80 80 100 80 {}
T {PH2} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=PH2B dir=out}
L 7 80 100 100 100 {}
T {PH2B} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=PH2E dir=out}
L 7 80 120 100 120 {}
T {PH2E} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=PH2EB dir=out}
L 7 80 140 100 140 {}
T {PH2EB} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=LATCH dir=out}
L 7 80 160 100 160 {}
T {LATCH} 75 154 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 7 0 -40 0 -20 {}
T {VDD} -12 -16 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 7 0 180 0 200 {}
T {VSS} -12 164 0 0 0.2 0.2 {}
