* trim_step: the trim array's charge a P2 for each bit in both signs and the full scale, one mismatch sample a run

* SA and SB each sit on an ideal integrator, so the charge that a code dumps in P2 is read as
* Cint x the step of v(out) - v(sa) from the last of P1 (480 ns, before P1E would open the summing
* node) to the end of P2 (985 ns, before P2B rises). benches/trim_step_post.py turns it into fF.

* 0.01 fF must be read against a 311 fF full scale
.options reltol=1e-5 vntol=1e-9 abstol=1e-13 method=gear

.param vcm={vref/2} tr=1n cint=2p
.csparam cint={cint}

* supplies and references with their wiring
vdd vdds 0 dc {vdd}
rdd vdds vdd 2
vss vsss 0 dc 0
rss vsss vss 2
vref vrefs 0 dc {vref}
rref vrefs vref 50
vcm vcms 0 dc {vcm}
rcm vcms vcm 200

* phases: P1 2..490 ns, P2 502..990 ns, each with its complement
vp1 p1s 0 pulse(0 {vdd} 2n {tr} {tr} 487n 1u)
vp1b p1bs 0 pulse({vdd} 0 2n {tr} {tr} 487n 1u)
vp2 p2s 0 pulse(0 {vdd} 502n {tr} {tr} 487n 1u)
vp2b p2bs 0 pulse({vdd} 0 502n {tr} {tr} 487n 1u)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100

* codes a cycle, changed at 995 ns while both phases are off:
* 0 (warm-up), 0, +1, +2, +4, +8, +16, -1, -2, -4, -8, -16, +31, -31, 0
vt0 t0s 0 pwl(0 0 1.995u 0 1.996u {vdd} 2.995u {vdd} 2.996u 0
+ 6.995u 0 6.996u {vdd} 7.995u {vdd} 7.996u 0 11.995u 0 11.996u {vdd} 13.995u {vdd} 13.996u 0)
vt1 t1s 0 pwl(0 0 2.995u 0 2.996u {vdd} 3.995u {vdd} 3.996u 0
+ 7.995u 0 7.996u {vdd} 8.995u {vdd} 8.996u 0 11.995u 0 11.996u {vdd} 13.995u {vdd} 13.996u 0)
vt2 t2s 0 pwl(0 0 3.995u 0 3.996u {vdd} 4.995u {vdd} 4.996u 0
+ 8.995u 0 8.996u {vdd} 9.995u {vdd} 9.996u 0 11.995u 0 11.996u {vdd} 13.995u {vdd} 13.996u 0)
vt3 t3s 0 pwl(0 0 4.995u 0 4.996u {vdd} 5.995u {vdd} 5.996u 0
+ 9.995u 0 9.996u {vdd} 10.995u {vdd} 10.996u 0 11.995u 0 11.996u {vdd} 13.995u {vdd} 13.996u 0)
vt4 t4s 0 pwl(0 0 5.995u 0 5.996u {vdd} 6.995u {vdd} 6.996u 0 10.995u 0 10.996u {vdd} 13.995u {vdd} 13.996u 0)
vt5 t5s 0 pwl(0 0 6.995u 0 6.996u {vdd} 11.995u {vdd} 11.996u 0 12.995u 0 12.996u {vdd} 13.995u {vdd} 13.996u 0)
rt0 t0s trim0 100
rt1 t1s trim1 100
rt2 t2s trim2 100
rt3 t3s trim3 100
rt4 t4s trim4 100
rt5 t5s trim5 100

* bench integrators holding SA and SB at VCM: 1 mS into 100 Mohm and 2 pF (gain 1e5, 80 MHz);
* the 10 Gohm across Cint sets the DC point of the floating summing node
vcmi cmi 0 dc {vcm}
gia outa cmi sa cmi 1m
roa outa cmi 100meg
cla outa vss 2p
cia sa outa {cint}
ria sa outa 10g
gib outb cmi sb cmi 1m
rob outb cmi 100meg
clb outb vss 2p
cib sb outb {cint}
rib sb outb 10g

xdut vdd vss vref vcm sa sb p1 p1b p2 p2b trim0 trim1 trim2 trim3 trim4 trim5 trim

.control
set num_threads=1
* when the run began, for the simulation budget (benches/coretime.py)
shell date "+run started at %s.%N"
save v(sa) v(sb) v(outa) v(outb) v(vref) v(vcm) v(vss)
tran 1n 15u 0 5n
rusage time
let qa = cint*(v(outa) - v(sa))
let qb = cint*(v(outb) - v(sb))
let vr = v(vref)
let vc = v(vcm)
let vs = v(vss)
wrdata trim_step.dat qa qb vr vc vs
.endc
.end
