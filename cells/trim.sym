v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 280 100 280 {}
L 4 -100 -20 -100 280 {}
L 4 100 -20 100 280 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VREF dir=inout}
L 4 -120 40 -100 40 {}
T {VREF} -95 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VCM dir=inout}
L 4 -120 60 -100 60 {}
T {VCM} -95 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SA dir=inout}
L 4 -120 80 -100 80 {}
T {SA} -95 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SB dir=inout}
L 4 -120 100 -100 100 {}
T {SB} -95 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=P1 dir=in}
L 4 -120 120 -100 120 {}
T {P1} -95 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=P2B dir=in}
L 4 -120 140 -100 140 {}
T {P2B} -95 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=TRIM0 dir=in}
L 4 -120 160 -100 160 {}
T {TRIM0} -95 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=TRIM1 dir=in}
L 4 -120 180 -100 180 {}
T {TRIM1} -95 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=TRIM2 dir=in}
L 4 -120 200 -100 200 {}
T {TRIM2} -95 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=TRIM3 dir=in}
L 4 -120 220 -100 220 {}
T {TRIM3} -95 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=TRIM4 dir=in}
L 4 -120 240 -100 240 {}
T {TRIM4} -95 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=TRIM5 dir=in}
L 4 -120 260 -100 260 {}
T {TRIM5} -95 254 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 285 0 0 0.2 0.2 {}
