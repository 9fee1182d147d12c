v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -110 80 110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=CLK dir=in}
L 4 -100 -90 -80 -90 {}
T {CLK} -75 -96 0 0 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=PH1 dir=out}
L 4 80 -90 100 -90 {}
T {PH1} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=PH1B dir=out}
L 4 80 -70 100 -70 {}
T {PH1B} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=PH1E dir=out}
L 4 80 -50 100 -50 {}
T {PH1E} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=PH1EB dir=out}
L 4 80 -30 100 -30 {}
T {PH1EB} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=PH2 dir=out}
L 4 80 -10 100 -10 {}
T {PH2} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=PH2B dir=out}
L 4 80 10 100 10 {}
T {PH2B} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=PH2E dir=out}
L 4 80 30 100 30 {}
T {PH2E} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=PH2EB dir=out}
L 4 80 50 100 50 {}
T {PH2EB} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=LATCH dir=out}
L 4 80 70 100 70 {}
T {LATCH} 75 64 0 1 0.2 0.2 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
L 4 0 -130 0 -110 {}
T {VDD} 5 -126 0 0 0.2 0.2 {}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
L 4 0 130 0 110 {}
T {VSS} 5 114 0 0 0.2 0.2 {}
T {clkgen} -75 -128 0 0 0.25 0.25 {}
T {@name} -30 -10 0 0 0.2 0.2 {}
