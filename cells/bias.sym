v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=IOTA1 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=IOTA2 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IVCM dir=out}
L 4 -100 -40 -80 -40 {}
T {VDD} -75 -47 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {VSS} -75 -7 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {IOTA1} 75 -47 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {IOTA2} 75 -7 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {IVCM} 75 33 0 1 0.2 0.2 {}
T {@symname} -70 85 0 0 0.25 0.25 {}
T {@name} -70 -100 0 0 0.2 0.2 {}
