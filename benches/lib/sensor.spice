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

* sinusoidal imbalance dC(t) = amp sin(2 pi freq (t - t0)) for t > t0, 0 before: each sense capacitor
* is a charge-conserving time-varying capacitor, i = d(C(t) v)/dt
.subckt sensor_sine E1 E2 E3 E4 PM VSS amp=0 freq=500 t0=0
Cp1 E1 VSS 1p
R1 E1 F1 20
Cf1 F1 VSS 0.5p
B1 F1 M I = ddt((2p + amp/4*sin(2*pi*freq*max(time - t0, 0))) * V(F1, M))
Cp2 E2 VSS 1p
R2 E2 F2 20
Cf2 F2 VSS 0.5p
B2 F2 M I = ddt((2p - amp/4*sin(2*pi*freq*max(time - t0, 0))) * V(F2, M))
Cp3 E3 VSS 1p
R3 E3 F3 20
Cf3 F3 VSS 0.5p
B3 F3 M I = ddt((2p - amp/4*sin(2*pi*freq*max(time - t0, 0))) * V(F3, M))
Cp4 E4 VSS 1p
R4 E4 F4 20
Cf4 F4 VSS 0.5p
B4 F4 M I = ddt((2p + amp/4*sin(2*pi*freq*max(time - t0, 0))) * V(F4, M))
Cpm PM VSS 1p
Rpm PM M 20
Cfm M VSS 0.5p
.ends sensor_sine
