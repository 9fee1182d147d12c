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
L 4 -100 260 100 260 {}
L 4 -100 -20 -100 260 {}
L 4 100 -20 100 260 {}
T {@symname} -60 270 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
T {INP} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
T {INN} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=X1P dir=in}
T {X1P} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=X1N dir=in}
T {X1N} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=X2P dir=in}
T {X2P} -95 74 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=X2N dir=in}
T {X2N} -95 94 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VCM dir=in}
T {VCM} -95 114 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=PH1 dir=in}
T {PH1} -95 134 0 0 0.2 0.2 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=PH1B dir=in}
T {PH1B} -95 154 0 0 0.2 0.2 {}
L 7 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=PH2 dir=in}
T {PH2} -95 174 0 0 0.2 0.2 {}
L 7 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=PH2B dir=in}
T {PH2B} -95 194 0 0 0.2 0.2 {}
L 7 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=PH2E dir=in}
T {PH2E} -95 214 0 0 0.2 0.2 {}
L 7 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=PH2EB dir=in}
T {PH2EB} -95 234 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=SUMP dir=out}
T {SUMP} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=SUMN dir=out}
T {SUMN} 95 14 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=VDD dir=inout}
T {VDD} 95 34 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
T {VSS} 95 54 0 1 0.2 0.2 {}
