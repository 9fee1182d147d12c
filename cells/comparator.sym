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
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
T {@symname} -60 150 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
T {INP} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
T {INN} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=REFP dir=in}
T {REFP} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=REFN dir=in}
T {REFN} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=LATCH dir=in}
T {LATCH} -95 74 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=PH1 dir=in}
T {PH1} -95 94 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=PH1B dir=in}
T {PH1B} -95 114 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
T {OUT} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
T {VDD} 95 14 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
T {VSS} 95 34 0 1 0.2 0.2 {}
