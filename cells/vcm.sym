v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IB dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=VCM dir=out}
L 4 -100 -60 -80 -60 {}
T {VDD} -75 -67 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -27 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {VREF} -75 13 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {IB} -75 53 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {VCM} 75 -67 0 1 0.2 0.2 {}
T {@symname} -70 105 0 0 0.25 0.25 {}
T {@name} -70 -120 0 0 0.2 0.2 {}
