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

* sensor with a moving proof mass: parallel plates of 2 pF at rest across a 2 um gap, on a 10 N/m spring
* that resonates at 20 kHz with a damping ratio of 0.7. The mass moves by x towards E1/E4, so
* C1 = C4 = C0 g/(g - x) and C2 = C3 = C0 g/(g + x). The plates pull with (1/2) V^2 dC/dx each, and
* acceleration a(t) = accel + amp sin(2 pi freq (t - tacc)) is applied from time tacc on (tacc = 0 also
* holds it in the operating point). Each plate is a fixed 2 pF plus a change made as in sensor_sine, so
* its current is d(C(x) v)/dt.
* Saved nodes: x (1 V = 100 nm), dc (1 V = 1 pF of C1 - C2 - C3 + C4), vel (1 V = 12.57 mm/s).
.subckt sensor_mech E1 E2 E3 E4 PM VSS accel=0 tacc=0 amp=0 freq=500
Cp1 E1 VSS 1p
R1 E1 F1 20
Cf1 F1 VSS 0.5p
C1 F1 M 2p
B1 Q1 VSS V = 2*v(u)/(1 - v(u))*v(F1, M)
Cq1 Q1 Z1 1p
Vz1 Z1 VSS 0
F1 F1 M Vz1 1
Cp2 E2 VSS 1p
R2 E2 F2 20
Cf2 F2 VSS 0.5p
C2 F2 M 2p
B2 Q2 VSS V = -2*v(u)/(1 + v(u))*v(F2, M)
Cq2 Q2 Z2 1p
Vz2 Z2 VSS 0
F2 F2 M Vz2 1
Cp3 E3 VSS 1p
R3 E3 F3 20
Cf3 F3 VSS 0.5p
C3 F3 M 2p
B3 Q3 VSS V = -2*v(u)/(1 + v(u))*v(F3, M)
Cq3 Q3 Z3 1p
Vz3 Z3 VSS 0
F3 F3 M Vz3 1
Cp4 E4 VSS 1p
R4 E4 F4 20
Cf4 F4 VSS 0.5p
C4 F4 M 2p
B4 Q4 VSS V = 2*v(u)/(1 - v(u))*v(F4, M)
Cq4 Q4 Z4 1p
Vz4 Z4 VSS 0
F4 F4 M Vz4 1
Cpm PM VSS 1p
Rpm PM M 20
Cfm M VSS 0.5p

* u = x/g, held within 0.8 so that the plates stay finite should Newton stray past pull-in (u = 1/3,
* reached with 2.4 V across one plate or 1.7 V across a pair), beyond which the results mean nothing
Bu u VSS V = min(max(v(x)/20, -0.8), 0.8)
Bdc dc VSS V = 4/(1 - v(u)) - 4/(1 + v(u))

* mechanics as a parallel RLC at 20 kHz with a characteristic impedance of 1 kohm (Cm = 1/(w0 1k),
* Lk = 1k/w0, Rb = 1k/1.4): velocity is the voltage on vel, force is the current into it (1 mA = 1 uN),
* so the spring's current is k x and Hx reads it as x
Cm vel VSS 7.95775n
Rb vel VSS 714.286
Lk vel K 7.95775m
Vk K VSS 0
Hx x VSS Vk 1k
* plate pull C0/(2g) V^2/(1 -+ u)^2 is 5e-4 A/V^2 at rest, and m a is 6.33257e-7 A per m/s^2
Bf14 VSS vel I = 5e-4*(v(F1, M)*v(F1, M) + v(F4, M)*v(F4, M))/((1 - v(u))*(1 - v(u)))
Bf23 vel VSS I = 5e-4*(v(F2, M)*v(F2, M) + v(F3, M)*v(F3, M))/((1 + v(u))*(1 + v(u)))
Ba VSS vel I = time >= tacc ? 6.33257e-7*(accel + amp*sin(2*pi*freq*(time - tacc))) : 0
.ends sensor_mech
