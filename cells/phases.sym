v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 530 80 530 {}
L 4 -80 -10 -80 530 {}
L 4 80 -10 80 530 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
L 4 -100 10 -80 10 {}
T {VDD} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CLK dir=in}
L 4 -100 50 -80 50 {}
T {CLK} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=RSTN dir=in}
L 4 -100 70 -80 70 {}
T {RSTN} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=Y dir=in}
L 4 -100 90 -80 90 {}
T {Y} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=YB dir=in}
L 4 -100 110 -80 110 {}
T {YB} -75 104 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=P1 dir=out}
L 4 100 10 80 10 {}
T {P1} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=P1B dir=out}
L 4 100 30 80 30 {}
T {P1B} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=P2 dir=out}
L 4 100 50 80 50 {}
T {P2} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=P2B dir=out}
L 4 100 70 80 70 {}
T {P2B} 75 64 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=P1E dir=out}
L 4 100 90 80 90 {}
T {P1E} 75 84 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=P1EB dir=out}
L 4 100 110 80 110 {}
T {P1EB} 75 104 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=P2E dir=out}
L 4 100 130 80 130 {}
T {P2E} 75 124 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=P2EB dir=out}
L 4 100 150 80 150 {}
T {P2EB} 75 144 0 1 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=LAT dir=out}
L 4 100 170 80 170 {}
T {LAT} 75 164 0 1 0.15 0.15 {}
B 5 97.5 187.5 102.5 192.5 {name=WIN dir=out}
L 4 100 190 80 190 {}
T {WIN} 75 184 0 1 0.15 0.15 {}
B 5 97.5 207.5 102.5 212.5 {name=RST dir=out}
L 4 100 210 80 210 {}
T {RST} 75 204 0 1 0.15 0.15 {}
B 5 97.5 227.5 102.5 232.5 {name=RSTB dir=out}
L 4 100 230 80 230 {}
T {RSTB} 75 224 0 1 0.15 0.15 {}
B 5 97.5 247.5 102.5 252.5 {name=S1P dir=out}
L 4 100 250 80 250 {}
T {S1P} 75 244 0 1 0.15 0.15 {}
B 5 97.5 267.5 102.5 272.5 {name=S1PB dir=out}
L 4 100 270 80 270 {}
T {S1PB} 75 264 0 1 0.15 0.15 {}
B 5 97.5 287.5 102.5 292.5 {name=S1N dir=out}
L 4 100 290 80 290 {}
T {S1N} 75 284 0 1 0.15 0.15 {}
B 5 97.5 307.5 102.5 312.5 {name=S1NB dir=out}
L 4 100 310 80 310 {}
T {S1NB} 75 304 0 1 0.15 0.15 {}
B 5 97.5 327.5 102.5 332.5 {name=S2P dir=out}
L 4 100 330 80 330 {}
T {S2P} 75 324 0 1 0.15 0.15 {}
B 5 97.5 347.5 102.5 352.5 {name=S2PB dir=out}
L 4 100 350 80 350 {}
T {S2PB} 75 344 0 1 0.15 0.15 {}
B 5 97.5 367.5 102.5 372.5 {name=S2N dir=out}
L 4 100 370 80 370 {}
T {S2N} 75 364 0 1 0.15 0.15 {}
B 5 97.5 387.5 102.5 392.5 {name=S2NB dir=out}
L 4 100 390 80 390 {}
T {S2NB} 75 384 0 1 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=ST dir=in}
L 4 -100 130 -80 130 {}
T {ST} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=STDIR dir=in}
L 4 -100 150 -80 150 {}
T {STDIR} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=OPEN dir=in}
L 4 -100 170 -80 170 {}
T {OPEN} -75 164 0 0 0.15 0.15 {}
B 5 97.5 407.5 102.5 412.5 {name=STEN dir=out}
L 4 100 410 80 410 {}
T {STEN} 75 404 0 1 0.15 0.15 {}
B 5 97.5 427.5 102.5 432.5 {name=STENB dir=out}
L 4 100 430 80 430 {}
T {STENB} 75 424 0 1 0.15 0.15 {}
B 5 97.5 447.5 102.5 452.5 {name=P14 dir=out}
L 4 100 450 80 450 {}
T {P14} 75 444 0 1 0.15 0.15 {}
B 5 97.5 467.5 102.5 472.5 {name=P14B dir=out}
L 4 100 470 80 470 {}
T {P14B} 75 464 0 1 0.15 0.15 {}
B 5 97.5 487.5 102.5 492.5 {name=P23 dir=out}
L 4 100 490 80 490 {}
T {P23} 75 484 0 1 0.15 0.15 {}
B 5 97.5 507.5 102.5 512.5 {name=P23B dir=out}
L 4 100 510 80 510 {}
T {P23B} 75 504 0 1 0.15 0.15 {}
T {@symname} -40 50.0 0 0 0.25 0.25 {}
T {@name} -40 535 0 0 0.2 0.2 {}
