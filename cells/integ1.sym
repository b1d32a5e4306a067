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
L 4 -100 600 100 600 {}
L 4 -100 -20 -100 600 {}
L 4 100 -20 100 600 {}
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
B 5 -102.5 77.5 -97.5 82.5 {name=E1 dir=inout}
L 4 -120 80 -100 80 {}
T {E1} -95 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=E2 dir=inout}
L 4 -120 100 -100 100 {}
T {E2} -95 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=E3 dir=inout}
L 4 -120 120 -100 120 {}
T {E3} -95 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=E4 dir=inout}
L 4 -120 140 -100 140 {}
T {E4} -95 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=SA dir=inout}
L 4 -120 160 -100 160 {}
T {SA} -95 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=SB dir=inout}
L 4 -120 180 -100 180 {}
T {SB} -95 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=GA dir=inout}
L 4 -120 200 -100 200 {}
T {GA} -95 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=GB dir=inout}
L 4 -120 220 -100 220 {}
T {GB} -95 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=OUTP dir=inout}
L 4 -120 240 -100 240 {}
T {OUTP} -95 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=OUTN dir=inout}
L 4 -120 260 -100 260 {}
T {OUTN} -95 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=P1 dir=in}
L 4 -120 280 -100 280 {}
T {P1} -95 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=P1B dir=in}
L 4 -120 300 -100 300 {}
T {P1B} -95 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=P2 dir=in}
L 4 -120 320 -100 320 {}
T {P2} -95 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=P2B dir=in}
L 4 -120 340 -100 340 {}
T {P2B} -95 334 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=P1E dir=in}
L 4 -120 360 -100 360 {}
T {P1E} -95 354 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=P1EB dir=in}
L 4 -120 380 -100 380 {}
T {P1EB} -95 374 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=S2P dir=in}
L 4 -120 400 -100 400 {}
T {S2P} -95 394 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=S2PB dir=in}
L 4 -120 420 -100 420 {}
T {S2PB} -95 414 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=S2N dir=in}
L 4 -120 440 -100 440 {}
T {S2N} -95 434 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=S2NB dir=in}
L 4 -120 460 -100 460 {}
T {S2NB} -95 454 0 0 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=RST dir=in}
L 4 -120 480 -100 480 {}
T {RST} -95 474 0 0 0.15 0.15 {}
B 5 -102.5 497.5 -97.5 502.5 {name=RSTB dir=in}
L 4 -120 500 -100 500 {}
T {RSTB} -95 494 0 0 0.15 0.15 {}
B 5 -102.5 517.5 -97.5 522.5 {name=P14 dir=in}
L 4 -120 520 -100 520 {}
T {P14} -95 514 0 0 0.15 0.15 {}
B 5 -102.5 537.5 -97.5 542.5 {name=P14B dir=in}
L 4 -120 540 -100 540 {}
T {P14B} -95 534 0 0 0.15 0.15 {}
B 5 -102.5 557.5 -97.5 562.5 {name=P23 dir=in}
L 4 -120 560 -100 560 {}
T {P23} -95 554 0 0 0.15 0.15 {}
B 5 -102.5 577.5 -97.5 582.5 {name=P23B dir=in}
L 4 -120 580 -100 580 {}
T {P23B} -95 574 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 605 0 0 0.2 0.2 {}
