* vcm: the common-mode buffer's loop gain, its settled value, and its per-phase settling on the chip's load
*
* As in the chip: bias feeds vcm's IB from IVCM; VREF comes from the bench through 100 ohm.
* Load on VCM: pad (1 pF, 20 ohm) to the proof mass PM (0.5 pF frame + four sensor capacitors to electrodes
* switched at 1 MHz), the integrators' reset points SA/SB (8 pF each, switched to VCM in P1) and the OTAs'
* VCMR inputs (0.5 pF switched capacitor).
*
* Loop gain. The buffer is a unity-gain follower of the divider tap VP (= VREF/2): v(VCM) = T/(1+T) * v(VP)
* with T the loop gain at the feedback input. Driving VREF with AC and reading the tap, H = v(VCM)/v(VP),
* gives T = H/(1-H) with the loop closed and its DC point untouched. The ports are the only break points that
* survive extraction, and vcm has no feedback port. A large-L/large-C break at the gate of MP2 on a copy of
* the schematic netlist agrees within 1.3 deg of phase margin (this method reads 0.7..1.3 deg high) and 1% of
* crossover at the four corners.
* T(f) goes to lg_vcm.dat (T(0) large and positive); python3 -m meas.loopgain pm_deg lg_vcm.dat reads it.
* The AC is taken in P1 (SA/SB attached: the heavier load).
*
* Sensor drive (a bench assumption): dC = C1-C2-C3+C4 = 0.5 pF (full scale), electrodes paired so that the
* PM charge cancels to first order; 1% extra on C1 and 0.5 ns skew between the pairs are the residue.
* SA/SB sit 3 mV above VCM before each reset (worst case: both the same way).
*
* Figures: t0_db (DC loop gain), ugf_hz; vcm_v = VCM averaged over the last clock period (settled, 45 us
* after power-up); vcm_err_mv = |vcm_v - 0.6 V|; vcm_phase_err_mv = the largest |VCM - vcm_v| at the end of
* the last ten 500 ns phases; vcm_spike_mv = VCM peak-to-peak within the phases (set by the skew above);
* isup_vcm_ua = the buffer's own supply current.

vdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})
vrefs vrefs 0 dc {vref} ac 1 pwl(0 0 5u {vref})
rref vrefs vref 100
xb vdd 0 o1 o2 ib bias
* the OTAs' tail diodes on the other bias outputs
xl1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xl2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* the buffer has its own supply source, to read its current
vddv vddv 0 dc {vdd} pwl(0 0 5u {vdd})
xv vddv 0 vref ib vcm vcm

* --- pad and proof mass ---
cpad vcm 0 1p
rpad vcm pm 20
cfr pm 0 0.5p
cs1 pm e1 2.145p
cs2 pm e2 1.875p
cs3 pm e3 1.875p
cs4 pm e4 2.125p
ve1 e1d 0 pulse(0.6 1.2 1u 1n 1n 499n 1u)
ve3 e3d 0 pulse(0.6 1.2 1u 1n 1n 499n 1u)
ve2 e2d 0 pulse(0.6 0 1.0005u 1n 1n 499n 1u)
ve4 e4d 0 pulse(0.6 0 1.0005u 1n 1n 499n 1u)
re1 e1d e1 200
re2 e2d e2 200
re3 e3d e3 200
re4 e4d e4 200

* --- clock (P1 = CLK high), SA/SB reset points, VCMR inputs ---
vclk p1 0 dc 1 pulse(0 1 1u 1n 1n 499n 1u)
vclkb p2 0 dc 0 pulse(1 0 1u 1n 1n 499n 1u)
* switches as clock-controlled conductances (500 ohm on): unlike ngspice's sw element they also load the AC
bs1a vcm sa i = (v(vcm) - v(sa)) * (v(p1)/500 + 1e-12)
bs2a sad sa i = (v(sad) - v(sa)) * (v(p2)/500 + 1e-12)
bs1b vcm sb i = (v(vcm) - v(sb)) * (v(p1)/500 + 1e-12)
bs2b sad sb i = (v(sad) - v(sb)) * (v(p2)/500 + 1e-12)
bs1c vcm cm i = (v(vcm) - v(cm)) * (v(p1)/500 + 1e-12)
bs2c cmo cm i = (v(cmo) - v(cm)) * (v(p2)/500 + 1e-12)
vsa sad 0 0.603
csa sa 0 8p
csb sb 0 8p
ccm cm 0 0.5p
vcmo cmo 0 0.59

.control
set num_threads=1
* when the run began, for the simulation budget (benches/coretime.py)
shell date "+run started at %s.%N"
op
ac dec 50 10 1g
let h = v(vcm)/v(xv.vp)
let T = h/(1-h)
wrdata lg_vcm.dat real(T) imag(T)
let tdb = db(T)
meas ac ugf_hz when tdb=0
let t0_db = tdb[0]
echo "t0_db = $&t0_db"

tran 2n 45u 0 5n uic
meas tran vcm_avg avg v(vcm) from=43.999u to=44.999u
meas tran ivdd_vcm avg i(vddv) from=40u to=45u
meas tran ivdd_bias avg i(vdd) from=40u to=45u
meas tran vcm_max max v(vcm) from=40u to=45u
meas tran vcm_min min v(vcm) from=40u to=45u
let isup_vcm_ua = -ivdd_vcm*1e6
let vcm_spike_mv = 1e3*(vcm_max - vcm_min)
echo "isup_vcm_ua = $&isup_vcm_ua"
echo "vcm_spike_mv = $&vcm_spike_mv"
echo "vcm_v = $&vcm_avg"
* VCM at the end of each of the last ten 500 ns phases, against its settled value
set vset = $&vcm_avg
let k = 0
let worst = 0
while k < 10
  let tk = 40u + 0.5u*k + 0.499u
  meas tran vcm_at_end find v(vcm) at=$&tk
  let ek = abs(vcm_at_end - $vset)
  if ek > worst
    let worst = ek
  end
  let k = k + 1
end
let vcm_phase_err_mv = worst*1e3
echo "vcm_phase_err_mv = $&vcm_phase_err_mv"
let vcm_err_mv = abs(vcm_avg - 0.6)*1e3
echo "vcm_err_mv = $&vcm_err_mv"
rusage time
.endc
.end
