v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VDD dir=inout}
L 4 -120 -120 -100 -120 {}
T {VDD} -95 -127 0 0 0.2 0.2 {}
B 5 -122.5 -96.5 -117.5 -91.5 {name=VSS dir=inout}
L 4 -120 -94 -100 -94 {}
T {VSS} -95 -101 0 0 0.2 0.2 {}
B 5 -122.5 -70.5 -117.5 -65.5 {name=INP dir=in}
L 4 -120 -68 -100 -68 {}
T {INP} -95 -75 0 0 0.2 0.2 {}
B 5 -122.5 -44.5 -117.5 -39.5 {name=INN dir=in}
L 4 -120 -42 -100 -42 {}
T {INN} -95 -49 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTP dir=out}
L 4 100 -40 120 -40 {}
T {OUTP} 95 -47 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=OUTN dir=out}
L 4 100 40 120 40 {}
T {OUTN} 95 33 0 1 0.2 0.2 {}
B 5 -122.5 -18.5 -117.5 -13.5 {name=IB dir=in}
L 4 -120 -16 -100 -16 {}
T {IB} -95 -23 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VCMR dir=in}
L 4 -120 10 -100 10 {}
T {VCMR} -95 3 0 0 0.2 0.2 {}
B 5 -122.5 33.5 -117.5 38.5 {name=P1 dir=in}
L 4 -120 36 -100 36 {}
T {P1} -95 29 0 0 0.2 0.2 {}
B 5 -122.5 59.5 -117.5 64.5 {name=P1B dir=in}
L 4 -120 62 -100 62 {}
T {P1B} -95 55 0 0 0.2 0.2 {}
B 5 -122.5 85.5 -117.5 90.5 {name=P2 dir=in}
L 4 -120 88 -100 88 {}
T {P2} -95 81 0 0 0.2 0.2 {}
B 5 -122.5 111.5 -117.5 116.5 {name=P2B dir=in}
L 4 -120 114 -100 114 {}
T {P2B} -95 107 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 100 -160 0 1 0.2 0.2 {}
