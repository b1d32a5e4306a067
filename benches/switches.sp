* switches: on-resistance of each mid-rail transmission gate over 0.3..0.9 V of signal

* Each lvt geometry of integ1, integ2, ota and trim appears once, with the kit's devices and the
* junction areas the cells give them (nfet L 0.15, pfet L 0.35, widths alike). Gates are at the rails
* as the phase generator drives them, bodies at VSS and VDD. Both terminals sit at the signal voltage
* and a 1 mV source across the gate gives its conductance.
* A gate of plain devices at the widest geometry is kept as a reference for the dead zone.

vdd vdd 0 dc {vdd}
vs a 0 dc 0.6

* integ1 electrodes and Cint1 outputs: 4 um
vd4 a b4 dc 1m
xn4 b4 vdd a 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xp4 b4 0 a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* integ1 SA/SB reset, integ2 sampling: 2 um
vd2 a b2 dc 1m
xn2 b2 vdd a 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp2 b2 0 a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* autozero, resets, feedback and trim plates, SC CMFB: 1 um
vd1 a b1 dc 1m
xn1 b1 vdd a 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp1 b1 0 a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* trim select gates of bits 0..2: nfet 0.42 um, pfet 0.84 um
vds a bs dc 1m
xns bs vdd a 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xps bs 0 a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

* reference: plain devices, 4 um
vdr a br dc 1m
xnr br vdd a 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpr br 0 a vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
* when the run began, for the simulation budget (benches/coretime.py)
shell date "+run started at %s.%N"
dc vs 0.3 0.9 0.01

* the 1 mV source delivers the gate's current, so that current reads negative
let r = -1m/i(vd4)
let rmax = vecmax(r)
let ratio = rmax/vecmin(r)
echo "ron_max_tg4_ohm = $&rmax"
echo "ron_ratio_tg4 = $&ratio"

let r = -1m/i(vd2)
let rmax = vecmax(r)
let ratio = rmax/vecmin(r)
echo "ron_max_tg2_ohm = $&rmax"
echo "ron_ratio_tg2 = $&ratio"

let r = -1m/i(vd1)
let rmax = vecmax(r)
let ratio = rmax/vecmin(r)
echo "ron_max_tg1_ohm = $&rmax"
echo "ron_ratio_tg1 = $&ratio"

let r = -1m/i(vds)
let rmax = vecmax(r)
let ratio = rmax/vecmin(r)
echo "ron_max_tgsel_ohm = $&rmax"
echo "ron_ratio_tgsel = $&ratio"

let r = -1m/i(vdr)
let rmax = vecmax(r)
let ratio = rmax/vecmin(r)
echo "ron_max_plain4_ohm = $&rmax"
echo "ron_ratio_plain4 = $&ratio"
.endc
.end
