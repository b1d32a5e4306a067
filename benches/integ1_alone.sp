* integ1 alone: feedback-to-integrating capacitor ratio a side, by charge transfer

* Each side integrates on its own Cint1 through the cell's switches, around a bench amplifier that
* stands in for OTA1: a 0.5 mS transconductor into 100 Mohm and 2 pF (gain 5e4, 40 MHz). P1 autozeroes
* it onto Ch as in the modulator. After reset, four cycles with y = 1 and four with y = 0 step each
* output by +-0.6 V x Cfb1 / Cint1 a cycle. The difference of the two slopes holds the feedback charge
* alone (the steering switches inject alike in both), and gives (Cfb1a + Cfb1b) / 2 / Cint1 of that side.

* steps of 15 mV must be read to a few microvolts
.options reltol=1e-6 vntol=1e-10 abstol=1e-15 chgtol=1e-16 method=gear

.param vcm={vref/2} tr=2n

* supplies and references with their wiring
vdd vdds 0 dc {vdd}
rdd vdds vdd 2
vss vsss 0 dc 0
rss vsss vss 2
vref vrefs 0 dc {vref}
rref vrefs vref 50
vcm vcms 0 dc {vcm}
rcm vcms vcm 200
vpm pms 0 dc {vcm}
rpm pms pm 200

* balanced sensor: pad to VSS, 20 ohm, 2 pF to the frame
.subckt electrode e pm vss
cpad e vss 1p
rs e es 20
cs es pm 2p
.ends
xe1 e1 pm vss electrode
xe2 e2 pm vss electrode
xe3 e3 pm vss electrode
xe4 e4 pm vss electrode

* phases: P1 2..490 ns, P1E falls 6 ns earlier, P2 502..990 ns; reset for the first two cycles;
* no steering in cycle 2, y = 1 in cycles 3..6, y = 0 in cycles 7..10
vp1 p1s 0 pulse(0 {vdd} 2n {tr} {tr} 486n 1u)
vp1b p1bs 0 pulse({vdd} 0 2n {tr} {tr} 486n 1u)
vp1e p1es 0 pulse(0 {vdd} 2n {tr} {tr} 480n 1u)
vp1eb p1ebs 0 pulse({vdd} 0 2n {tr} {tr} 480n 1u)
vp2 p2s 0 pulse(0 {vdd} 502n {tr} {tr} 486n 1u)
vp2b p2bs 0 pulse({vdd} 0 502n {tr} {tr} 486n 1u)
vs2p s2ps 0 pwl(0 0 3.502u 0 {3.502u+tr} {vdd} 3.99u {vdd} {3.99u+tr} 0
+ 4.502u 0 {4.502u+tr} {vdd} 4.99u {vdd} {4.99u+tr} 0
+ 5.502u 0 {5.502u+tr} {vdd} 5.99u {vdd} {5.99u+tr} 0
+ 6.502u 0 {6.502u+tr} {vdd} 6.99u {vdd} {6.99u+tr} 0)
vs2n s2ns 0 pwl(0 0 7.502u 0 {7.502u+tr} {vdd} 7.99u {vdd} {7.99u+tr} 0
+ 8.502u 0 {8.502u+tr} {vdd} 8.99u {vdd} {8.99u+tr} 0
+ 9.502u 0 {9.502u+tr} {vdd} 9.99u {vdd} {9.99u+tr} 0
+ 10.502u 0 {10.502u+tr} {vdd} 10.99u {vdd} {10.99u+tr} 0)
bs2pb s2pbs 0 v={vdd} - v(s2ps)
bs2nb s2nbs 0 v={vdd} - v(s2ns)
vrst rsts 0 pwl(0 {vdd} 2.1u {vdd} {2.1u+tr} 0)
vrstb rstbs 0 pwl(0 0 2.1u 0 {2.1u+tr} {vdd})

* clock drivers
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rs2p s2ps s2p 100
rs2pb s2pbs s2pb 100
rs2n s2ns s2n 100
rs2nb s2nbs s2nb 100
rrst rsts rst 100
rrstb rstbs rstb 100

* bench amplifiers in place of OTA1, inverting from GA to OUTN and from GB to OUTP
vcmi cmi 0 dc {vcm}
gamp outn cmi ga cmi 0.5m
roa outn cmi 100meg
cla outn vss 2p
gbmp outp cmi gb cmi 0.5m
rob outp cmi 100meg
clb outp vss 2p

* the electrode pairs' precharge follows P1 with the self-test off. Tied to P1's own nodes: driven
* through resistors of their own, the gear run at ff_cold stopped on a timestep too small
xdut vdd vss vref vcm e1 e2 e3 e4 sa sb ga gb outp outn p1 p1b p2 p2b p1e p1eb
+ s2p s2pb s2n s2nb rst rstb p1 p1b p1 p1b integ1

.control
set num_threads=1
* when the run began, for the simulation budget (benches/coretime.py)
shell date "+run started at %s.%N"
save v(outp) v(outn) v(vref) v(vcm) v(vss)
tran 0.5n 11u
* end of P2 after the reset cycle, after y = 1 and after y = 0
meas tran n0 find v(outn) at=2.985u
meas tran n1 find v(outn) at=6.985u
meas tran n2 find v(outn) at=10.985u
meas tran p0 find v(outp) at=2.985u
meas tran p1 find v(outp) at=6.985u
meas tran p2 find v(outp) at=10.985u
meas tran vr find v(vref) at=10.985u
meas tran vc find v(vcm) at=10.985u
meas tran vs find v(vss) at=10.985u
let up_a = (n1 - n0)/4
let down_a = (n2 - n1)/4
let up_b = (p1 - p0)/4
let down_b = (p2 - p1)/4
let ratio_a = (up_a - down_a)/((vr - vc) + (vc - vs))
let ratio_b = (down_b - up_b)/((vr - vc) + (vc - vs))
let up_a_mv = up_a*1000
let down_a_mv = down_a*1000
echo "step_up_a_mv = $&up_a_mv"
echo "step_down_a_mv = $&down_a_mv"
echo "ratio = $&ratio_a"
echo "ratio = $&ratio_b"
.endc
.end
