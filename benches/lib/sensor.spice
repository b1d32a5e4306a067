* Bench models of the four-electrode capacitive sensor and its pads (not part of the IP).
* Per electrode: 1.0 pF pad + ESD to VSS on the chip side, 20 ohm series, 0.5 pF from the fixed
* electrode to the frame, and the sense capacitor to the proof mass. PM likewise.
* Imbalance dC = C1 - C2 - C3 + C4 with C1 = C4 = 2 pF + dC/4, C2 = C3 = 2 pF - dC/4 (8 pF total).

* static imbalance dc (farads)
.subckt sensor E1 E2 E3 E4 PM VSS dc=0
Cp1 E1 VSS 1p
R1 E1 F1 20
Cf1 F1 VSS 0.5p
C1 F1 M {2p + dc/4}
Cp2 E2 VSS 1p
R2 E2 F2 20
Cf2 F2 VSS 0.5p
C2 F2 M {2p - dc/4}
Cp3 E3 VSS 1p
R3 E3 F3 20
Cf3 F3 VSS 0.5p
C3 F3 M {2p - dc/4}
Cp4 E4 VSS 1p
R4 E4 F4 20
Cf4 F4 VSS 0.5p
C4 F4 M {2p + dc/4}
Cpm PM VSS 1p
Rpm PM M 20
Cfm M VSS 0.5p
.ends sensor

* sinusoidal imbalance dC(t) = amp sin(2 pi freq (t - tph)) from the start of the run. Each sense capacitor
* is a fixed 2 pF plus a charge-conserving varying part dCk(t) = +-dC(t)/4, whose current d(dCk v)/dt is
* made without ddt(): a voltage source drives k(t) v across a 1 pF reference capacitor, and a unit
* current-controlled current source copies that capacitor's current between the electrode and the mass.
.subckt sensor_sine E1 E2 E3 E4 PM VSS amp=0 freq=500 tph=0
Cp1 E1 VSS 1p
R1 E1 F1 20
Cf1 F1 VSS 0.5p
C1 F1 M 2p
B1 X1 VSS V = (amp/4/1p)*sin(2*pi*freq*(time - tph))*V(F1, M)
Cx1 X1 Y1 1p
Vx1 Y1 VSS 0
F1 F1 M Vx1 1
Cp2 E2 VSS 1p
R2 E2 F2 20
Cf2 F2 VSS 0.5p
C2 F2 M 2p
B2 X2 VSS V = -(amp/4/1p)*sin(2*pi*freq*(time - tph))*V(F2, M)
Cx2 X2 Y2 1p
Vx2 Y2 VSS 0
F2 F2 M Vx2 1
Cp3 E3 VSS 1p
R3 E3 F3 20
Cf3 F3 VSS 0.5p
C3 F3 M 2p
B3 X3 VSS V = -(amp/4/1p)*sin(2*pi*freq*(time - tph))*V(F3, M)
Cx3 X3 Y3 1p
Vx3 Y3 VSS 0
F3 F3 M Vx3 1
Cp4 E4 VSS 1p
R4 E4 F4 20
Cf4 F4 VSS 0.5p
C4 F4 M 2p
B4 X4 VSS V = (amp/4/1p)*sin(2*pi*freq*(time - tph))*V(F4, M)
Cx4 X4 Y4 1p
Vx4 Y4 VSS 0
F4 F4 M Vx4 1
Cpm PM VSS 1p
Rpm PM M 20
Cfm M VSS 0.5p
.ends sensor_sine
